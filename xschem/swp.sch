v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -180 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=gb}
C {devices/iopin.sym} -400 -120 0 0 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {W/L = 2/0.13 unit: Ron 3.0 kohm at 0.8 V, ss_cold (gate at 0)} 40 50 0 0 0.2 0.2 {}
T {swp: plain PMOS switch for VREFP (0.8 V); on while gb is low} -400 300 0 0 0.25 0.25 {}
