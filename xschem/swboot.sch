v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -220 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -180 0 0 {name=p3 lab=a}
C {devices/iopin.sym} -400 -160 0 0 {name=p4 lab=b}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -400 -120 0 0 {name=p6 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {main switch W/L = 2/0.13: Ron 0.53-0.65 kohm over 0.3-0.8 V at ss_cold (Vgs 1.01 V): 0.72 ns with Cs1 = 1.1 pF} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=CB model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l5 lab=t}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l6 lab=c}
T {boost cap 14/14 um = 0.30 pF: charged to VDD while off; with the parasitics on t and g it leaves Vgs = 0.93 VDD} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MC0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l7 lab=c}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l8 lab=enb}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l10 lab=vss}
T {off: bottom plate to vss for the precharge} 2240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MT0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -20 250 0 0 {name=l12 lab=g}
C {devices/lab_pin.sym} 20 280 0 0 {name=l13 lab=t}
C {devices/lab_pin.sym} 20 250 0 0 {name=l14 lab=t}
T {off: top plate to VDD (gate g = 0); on: g = t cuts it; n-well on t} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 250 0 0 {name=MCA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 220 0 0 {name=l15 lab=c}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l16 lab=g}
C {devices/lab_pin.sym} 1120 280 0 0 {name=l17 lab=a}
C {devices/lab_pin.sym} 1120 250 0 0 {name=l18 lab=vss}
T {on: bottom plate to a, so t = a + VDD} 1140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 250 0 0 {name=MTG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l19 lab=t}
C {devices/lab_pin.sym} 2180 250 0 0 {name=l20 lab=x}
C {devices/lab_pin.sym} 2220 280 0 0 {name=l21 lab=g}
C {devices/lab_pin.sym} 2220 250 0 0 {name=l22 lab=t}
T {on: top plate onto the switch gate; n-well on t} 2240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MX2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l23 lab=t}
C {devices/lab_pin.sym} -20 500 0 0 {name=l24 lab=g}
C {devices/lab_pin.sym} 20 530 0 0 {name=l25 lab=x}
C {devices/lab_pin.sym} 20 500 0 0 {name=l26 lab=t}
T {off: x = t holds MTG off; weak, so MX1 wins at turn-on} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=MX1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l27 lab=x}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l28 lab=en}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l29 lab=c}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l30 lab=vss}
T {turn-on kick: x to c (at 0) turns MTG on} 1140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=MX3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 470 0 0 {name=l31 lab=x}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l32 lab=g}
C {devices/lab_pin.sym} 2220 530 0 0 {name=l33 lab=c}
C {devices/lab_pin.sym} 2220 500 0 0 {name=l34 lab=vss}
T {on: x follows c = a fully, so MTG sees Vgs = VDD, not more} 2240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MGC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l35 lab=g}
C {devices/lab_pin.sym} -20 750 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 20 780 0 0 {name=l37 lab=k}
C {devices/lab_pin.sym} 20 750 0 0 {name=l38 lab=vss}
T {cascode: keeps MG0's drain below VDD while g = a + VDD} 40 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 750 0 0 {name=MG0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 720 0 0 {name=l39 lab=k}
C {devices/lab_pin.sym} 1080 750 0 0 {name=l40 lab=enb}
C {devices/lab_pin.sym} 1120 780 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1120 750 0 0 {name=l42 lab=vss}
T {off: switch gate to vss} 1140 800 0 0 0.2 0.2 {}
T {swboot: bootstrapped NMOS switch a-b, on while en is high (enb its complement)} -400 1050 0 0 0.25 0.25 {}
T {off: CB charged to VDD (MT0, MC0), gate g at vss (MGC, MG0); on: CB's bottom plate on a (MCA), its top on g (MTG): Vgs about VDD} -400 1080 0 0 0.25 0.25 {}
T {t and g reach a + VDD (2.0 V at 1.32 V, a = 0.8 V); every other pair stays within VDD, except g to b for the first ns of a phase} -400 1110 0 0 0.25 0.25 {}
