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
T {W/L = 2/0.13: the switch. Ron 0.56-0.70 kohm over 0.3-0.8 V at ss_cold, 0.77 ns with Cs1 = 1.1 pF} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=CB model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l5 lab=t}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l6 lab=c}
T {14 um square, 0.30 pF: charged to VDD while off. With the parasitics on t and g it leaves Vgs = 0.99 V at 1.08 V (a = 0.8 V)} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MC0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l7 lab=c}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l8 lab=enb}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l10 lab=vss}
T {W/L = 1/0.5: bottom plate to vss for the precharge. Slower than MGC and MG0, so that g is low before c falls and MCA draws no charge from a} 2240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MT0 l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -20 250 0 0 {name=l12 lab=g}
C {devices/lab_pin.sym} 20 280 0 0 {name=l13 lab=t}
C {devices/lab_pin.sym} 20 250 0 0 {name=l14 lab=t}
T {W/L = 1/0.8: top plate to VDD while g = 0; g = t cuts it when on. n-well on t} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 250 0 0 {name=MCA l=0.8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 220 0 0 {name=l15 lab=c}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l16 lab=g}
C {devices/lab_pin.sym} 1120 280 0 0 {name=l17 lab=a}
C {devices/lab_pin.sym} 1120 250 0 0 {name=l18 lab=vss}
T {W/L = 1/0.8: bottom plate onto a when on, so t = a + VDD} 1140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 250 0 0 {name=MTG l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l19 lab=t}
C {devices/lab_pin.sym} 2180 250 0 0 {name=l20 lab=x}
C {devices/lab_pin.sym} 2220 280 0 0 {name=l21 lab=g}
C {devices/lab_pin.sym} 2220 250 0 0 {name=l22 lab=t}
T {W/L = 1/0.8: top plate onto the switch gate while x is low. n-well on t} 2240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MX1 l=0.8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l23 lab=x}
C {devices/lab_pin.sym} -20 500 0 0 {name=l24 lab=en}
C {devices/lab_pin.sym} 20 530 0 0 {name=l25 lab=c}
C {devices/lab_pin.sym} 20 500 0 0 {name=l26 lab=vss}
T {W/L = 1/0.8: x to c while en is high, so MTG turns on with Vsg = VDD, not more} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=MX2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l28 lab=en}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l29 lab=x}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l30 lab=t}
T {W/L = 0.5/0.13: x to VDD while en is low, so MTG is off. n-well on t, which never falls below VDD} 1140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MGC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l31 lab=g}
C {devices/lab_pin.sym} -20 750 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 20 780 0 0 {name=l33 lab=k}
C {devices/lab_pin.sym} 20 750 0 0 {name=l34 lab=vss}
T {W/L = 1/0.13: cascode, keeps MG0's drain below VDD while g = a + VDD} 40 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 750 0 0 {name=MG0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 720 0 0 {name=l35 lab=k}
C {devices/lab_pin.sym} 1080 750 0 0 {name=l36 lab=enb}
C {devices/lab_pin.sym} 1120 780 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1120 750 0 0 {name=l38 lab=vss}
T {W/L = 1/0.13: switch gate to vss while off} 1140 800 0 0 0.2 0.2 {}
T {swboot: bootstrapped NMOS switch a-b, on while en is high (enb its complement)} -400 1050 0 0 0.25 0.25 {}
T {Off: CB charged to VDD (MT0, MC0), x at VDD (MX2), g at vss (MGC, MG0). On: x on c (MX1) turns MTG on, and CB sits between a (MCA) and g: Vgs about VDD} -400 1080 0 0 0.25 0.25 {}
T {t and g reach a + VDD (2.1 V at 1.32 V, a = 0.8 V). Every other pair stays within VDD, except g to b in the first ns of a phase, and MGC and MTG by up to 0.09 V while g rises (first 2.5 ns, ss_cold, a = 0.8 V)} -400 1110 0 0 0.25 0.25 {}
T {x follows en alone, and the devices of the bootstrap loop (MCA, MTG, MT0) and MX1 are 0.8 um long, so that the gate needs about 3 ns to turn on (extracted int1, ss_cold).} -400 1140 0 0 0.25 0.25 {}
T {With minimum devices and x driven as the inverse of g, the network switched inside one ngspice time step: a retried step then started from a mid-swing state, and Newton ran off to NaN (the kit's PSP has no limiting).} -400 1170 0 0 0.25 0.25 {}
T {Turn-off stays fast (0.8 ns to g < a + 0.3 V, 3.9 ns before ph2d rises), because MG0 and MGC are outside the loop.} -400 1200 0 0 0.25 0.25 {}
