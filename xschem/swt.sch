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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W/L = 0.5/0.5: L = 0.5 um for the lower Vth; carries 0.3-0.6 V; small, for 25 fF} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l6 lab=gb}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l7 lab=b}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l8 lab=vdd}
T {W/L = 1/0.5: carries 0.6-0.8 V; together worst Ron about 50 kohm near 0.6 V at ss_cold (1.3 ns with 25 fF)} 1140 50 0 0 0.2 0.2 {}
T {swt: transmission gate for ffsum's 25 fF caps over 0.3-0.8 V; on while g is high (gb low)} -400 300 0 0 0.25 0.25 {}
