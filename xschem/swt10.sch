v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -220 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -200 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -400 -180 0 0 {name=p3 lab=g}
C {devices/ipin.sym} -400 -160 0 0 {name=p4 lab=gb}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W/L = 5/0.5, two 2.5 um fingers: L = 0.5 um for the lower Vth; carries tn (0.425 V)} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M2 l=0.5u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l6 lab=gb}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l7 lab=b}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l8 lab=vdd}
T {W/L = 10/0.5, four 2.5 um fingers: carries tp (0.675 V); together at most 2.95 kohm over 0.25-0.85 V at ss_cold, 3.3 ns with Cs1} 1140 50 0 0 0.2 0.2 {}
T {swt10: transmission gate of ten times swt's width, for int1's test levels on Cs1 = 1.1 pF; on while g is high (gb low)} -400 300 0 0 0.25 0.25 {}
