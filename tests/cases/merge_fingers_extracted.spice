* pair, extracted by Magic
.subckt pair vdd vss inp outp
X0 tail inp outp vdd sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X1 outp inp tail vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X2 tail inp outp vdd sg13_lv_pmos ad=1.2p pd=7u as=0.5p ps=3u w=5u l=0.5u pre_layout=0
X3 outp vdd vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X4 outp vdd vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X5 tail tail tail tail sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X6 outp vss cap_cmim l=9u w=9u
Cw0 outp vss 1.5e-15
Cw1 inp outp 2e-16
.ends pair
