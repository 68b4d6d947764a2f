v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -180 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=g}
C {devices/iopin.sym} -400 -120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W/L = 4/0.13, four 1 um fingers: Ron about 0.6 kohm at 0.25 V (ss_cold), for the integration path (under 3 kohm with swp4)} 40 50 0 0 0.2 0.2 {}
T {swn4: plain NMOS switch of four times swn's width for nodes at 0.2-0.3 V; on while g is high} -400 300 0 0 0.25 0.25 {}
