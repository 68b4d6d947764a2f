* pair, extracted by Magic
* fingers merged by tools/merge_fingers.py: 6 MOS fingers into 3 devices, 1 shorted dummies dropped, 2 capacitors kept
.subckt pair vdd vss inp outp
X6 outp vss cap_cmim l=9u w=9u
Cw0 outp vss 1.5e-15
Cw1 inp outp 2e-16
X0 outp inp tail vdd sg13_lv_pmos w=15u ng=3 l=0.5u ad=3.15p pd=19.06u as=3.1p ps=17.76u pre_layout=0
X3 outp vdd vss vss sg13_lv_nmos w=4u ng=1 l=1u ad=0.76p pd=4.38u as=0.76p ps=4.38u pre_layout=0
X4 outp vdd vss vss sg13_lv_nmos w=4u ng=1 l=2u ad=0.76p pd=4.38u as=0.76p ps=4.38u pre_layout=0
.ends pair
