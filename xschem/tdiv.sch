v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vrefp}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vrefn}
C {devices/opin.sym} -400 -160 0 0 {name=p3 lab=tp}
C {devices/opin.sym} -400 -140 0 0 {name=p4 lab=tn}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=112e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=n1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vrefn}
T {2/112 um rppd unit, about 14.5 kohm: eight equal units, 116 kohm, 4.3 uA at 0.5 V (103-129 kohm over corners); equal units leave the ratio to matching: 224 um2 a unit for a mismatch sigma near 0.03 % of the ratio} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=R2 w=2e-6 l=112e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l3 lab=tn}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l4 lab=n1}
T {2/112 um rppd unit, about 14.5 kohm: eight equal units, 116 kohm, 4.3 uA at 0.5 V (103-129 kohm over corners); equal units leave the ratio to matching: 224 um2 a unit for a mismatch sigma near 0.03 % of the ratio} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=R3 w=2e-6 l=112e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l5 lab=n3}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l6 lab=tn}
T {2/112 um rppd unit, about 14.5 kohm: eight equal units, 116 kohm, 4.3 uA at 0.5 V (103-129 kohm over corners); equal units leave the ratio to matching: 224 um2 a unit for a mismatch sigma near 0.03 % of the ratio} 2240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R4 w=2e-6 l=112e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 220 0 0 {name=l7 lab=nm}
C {devices/lab_pin.sym} 0 280 0 0 {name=l8 lab=n3}
T {2/112 um rppd unit, about 14.5 kohm: eight equal units, 116 kohm, 4.3 uA at 0.5 V (103-129 kohm over corners); equal units leave the ratio to matching: 224 um2 a unit for a mismatch sigma near 0.03 % of the ratio} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 250 0 0 {name=R5 w=2e-6 l=112e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 220 0 0 {name=l9 lab=n5}
C {devices/lab_pin.sym} 1100 280 0 0 {name=l10 lab=nm}
T {2/112 um rppd unit, about 14.5 kohm: eight equal units, 116 kohm, 4.3 uA at 0.5 V (103-129 kohm over corners); equal units leave the ratio to matching: 224 um2 a unit for a mismatch sigma near 0.03 % of the ratio} 1140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 250 0 0 {name=R6 w=2e-6 l=112e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 220 0 0 {name=l11 lab=tp}
C {devices/lab_pin.sym} 2200 280 0 0 {name=l12 lab=n5}
T {2/112 um rppd unit, about 14.5 kohm: eight equal units, 116 kohm, 4.3 uA at 0.5 V (103-129 kohm over corners); equal units leave the ratio to matching: 224 um2 a unit for a mismatch sigma near 0.03 % of the ratio} 2240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R7 w=2e-6 l=112e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l13 lab=n7}
C {devices/lab_pin.sym} 0 530 0 0 {name=l14 lab=tp}
T {2/112 um rppd unit, about 14.5 kohm: eight equal units, 116 kohm, 4.3 uA at 0.5 V (103-129 kohm over corners); equal units leave the ratio to matching: 224 um2 a unit for a mismatch sigma near 0.03 % of the ratio} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 500 0 0 {name=R8 w=2e-6 l=112e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l15 lab=vrefp}
C {devices/lab_pin.sym} 1100 530 0 0 {name=l16 lab=n7}
T {2/112 um rppd unit, about 14.5 kohm: eight equal units, 116 kohm, 4.3 uA at 0.5 V (103-129 kohm over corners); equal units leave the ratio to matching: 224 um2 a unit for a mismatch sigma near 0.03 % of the ratio} 1140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 500 0 0 {name=C1 model=cap_cmim w=57.5e-6 l=57.5e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 2200 470 0 0 {name=l17 lab=tp}
C {devices/lab_pin.sym} 2200 530 0 0 {name=l18 lab=vss}
T {4 x 57.5/57.5 um = 19.9 pF: Cs1 (1.1 pF) arriving from VREFN or VREFP steps tp by 5.2 % of the difference, at most 19.5 mV a cycle} 2240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=C2 model=cap_cmim w=57.5e-6 l=57.5e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 720 0 0 {name=l19 lab=tn}
C {devices/lab_pin.sym} 0 780 0 0 {name=l20 lab=vss}
T {4 x 57.5/57.5 um = 19.9 pF: as C1, for tn} 40 800 0 0 0.2 0.2 {}
T {tdiv: always-on rppd string VREFN..VREFP, taps tn at 1/4 and tp at 3/4, decoupled to vss; no series switch} -400 1050 0 0 0.25 0.25 {}
T {In test mode the loop tracks the level, so Cs1 draws no mean current from a tap: the decoupling sets the per-cycle ripple, not the level} -400 1080 0 0 0.25 0.25 {}
T {The bootstrapped switch that samples a tap draws 20-40 fC a cycle (its own parasitics): both taps fall 2-4 mV, their difference 0.1 %} -400 1110 0 0 0.25 0.25 {}
