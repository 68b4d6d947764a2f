v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -260 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -400 -200 0 0 {name=p4 lab=vcm}
C {devices/opin.sym} -400 -180 0 0 {name=p5 lab=ib1}
C {devices/opin.sym} -400 -160 0 0 {name=p6 lab=ib2}
C {devices/opin.sym} -400 -140 0 0 {name=p7 lab=vcmi}
C {devices/opin.sym} -400 -120 0 0 {name=p8 lab=vcmo}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {8/2: input of the mirror, 10 uA near weak inversion (Vgs 0.30-0.38 V), L = 2 for ro and matching} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l6 lab=vc}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l7 lab=n1}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l8 lab=vss}
T {8/1: input cascode, so M1 sees the outputs' Vds (n1 = 0.12-0.19 V)} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l9 lab=n3}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l12 lab=vss}
T {8/2: ib1 sink, = M1} 2240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l13 lab=ib1}
C {devices/lab_pin.sym} -20 250 0 0 {name=l14 lab=vc}
C {devices/lab_pin.sym} 20 280 0 0 {name=l15 lab=n3}
C {devices/lab_pin.sym} 20 250 0 0 {name=l16 lab=vss}
T {8/1: ib1 cascode; 9.96-10.2 uA from 0.3 V to 1.05 V at every corner} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 250 0 0 {name=M5 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 220 0 0 {name=l17 lab=n5}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 1120 280 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1120 250 0 0 {name=l20 lab=vss}
T {8/2: ib2 sink, = M1} 1140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 250 0 0 {name=M6 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l21 lab=ib2}
C {devices/lab_pin.sym} 2180 250 0 0 {name=l22 lab=vc}
C {devices/lab_pin.sym} 2220 280 0 0 {name=l23 lab=n5}
C {devices/lab_pin.sym} 2220 250 0 0 {name=l24 lab=vss}
T {8/1: ib2 cascode} 2240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l25 lab=pd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l26 lab=ibias}
C {devices/lab_pin.sym} 20 530 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 500 0 0 {name=l28 lab=vss}
T {2/2: a quarter of M1, 2.5 uA for the cascode bias} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=MP1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l30 lab=pd}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l31 lab=pd}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l32 lab=vdd}
T {2/1: PMOS mirror turns M7's current round} 1140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 500 0 0 {name=MP2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 470 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l34 lab=pd}
C {devices/lab_pin.sym} 2220 530 0 0 {name=l35 lab=vc}
C {devices/lab_pin.sym} 2220 500 0 0 {name=l36 lab=vdd}
T {2/1: 2.5 uA into M8} 2240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M8 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l37 lab=vc}
C {devices/lab_pin.sym} -20 750 0 0 {name=l38 lab=vc}
C {devices/lab_pin.sym} 20 780 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 750 0 0 {name=l40 lab=vss}
T {0.5/2: vc = 0.43-0.51 V, so M1/M3/M5 sit 0.12-0.19 V above vss: saturated, and the sinks hold down to 0.3 V} 40 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 750 0 0 {name=R1 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 720 0 0 {name=l41 lab=s1}
C {devices/lab_pin.sym} 1100 780 0 0 {name=l42 lab=vss}
T {1/19 um rppd unit, 5.0 kohm: 11 equal units from VCM, 10 uA; vcmi = 5/11 VCM = 0.25 V, vcmo = 7/11 VCM = 0.35 V} 1140 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 750 0 0 {name=R2 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 720 0 0 {name=l43 lab=s2}
C {devices/lab_pin.sym} 2200 780 0 0 {name=l44 lab=s1}
T {1/19 um rppd unit, 5.0 kohm: 11 equal units from VCM, 10 uA; vcmi = 5/11 VCM = 0.25 V, vcmo = 7/11 VCM = 0.35 V} 2240 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R3 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l45 lab=s3}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l46 lab=s2}
T {1/19 um rppd unit, 5.0 kohm: 11 equal units from VCM, 10 uA; vcmi = 5/11 VCM = 0.25 V, vcmo = 7/11 VCM = 0.35 V} 40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 1000 0 0 {name=R4 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 970 0 0 {name=l47 lab=s4}
C {devices/lab_pin.sym} 1100 1030 0 0 {name=l48 lab=s3}
T {1/19 um rppd unit, 5.0 kohm: 11 equal units from VCM, 10 uA; vcmi = 5/11 VCM = 0.25 V, vcmo = 7/11 VCM = 0.35 V} 1140 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 1000 0 0 {name=R5 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 970 0 0 {name=l49 lab=vcmi}
C {devices/lab_pin.sym} 2200 1030 0 0 {name=l50 lab=s4}
T {1/19 um rppd unit, 5.0 kohm: 11 equal units from VCM, 10 uA; vcmi = 5/11 VCM = 0.25 V, vcmo = 7/11 VCM = 0.35 V} 2240 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1250 0 0 {name=R6 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1220 0 0 {name=l51 lab=s6}
C {devices/lab_pin.sym} 0 1280 0 0 {name=l52 lab=vcmi}
T {1/19 um rppd unit, 5.0 kohm: 11 equal units from VCM, 10 uA; vcmi = 5/11 VCM = 0.25 V, vcmo = 7/11 VCM = 0.35 V} 40 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 1250 0 0 {name=R7 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 1220 0 0 {name=l53 lab=vcmo}
C {devices/lab_pin.sym} 1100 1280 0 0 {name=l54 lab=s6}
T {1/19 um rppd unit, 5.0 kohm: 11 equal units from VCM, 10 uA; vcmi = 5/11 VCM = 0.25 V, vcmo = 7/11 VCM = 0.35 V} 1140 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 1250 0 0 {name=R8 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 1220 0 0 {name=l55 lab=s8}
C {devices/lab_pin.sym} 2200 1280 0 0 {name=l56 lab=vcmo}
T {1/19 um rppd unit, 5.0 kohm: 11 equal units from VCM, 10 uA; vcmi = 5/11 VCM = 0.25 V, vcmo = 7/11 VCM = 0.35 V} 2240 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R9 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l57 lab=s9}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l58 lab=s8}
T {1/19 um rppd unit, 5.0 kohm: 11 equal units from VCM, 10 uA; vcmi = 5/11 VCM = 0.25 V, vcmo = 7/11 VCM = 0.35 V} 40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 1500 0 0 {name=R10 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 1470 0 0 {name=l59 lab=s10}
C {devices/lab_pin.sym} 1100 1530 0 0 {name=l60 lab=s9}
T {1/19 um rppd unit, 5.0 kohm: 11 equal units from VCM, 10 uA; vcmi = 5/11 VCM = 0.25 V, vcmo = 7/11 VCM = 0.35 V} 1140 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 1500 0 0 {name=R11 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 1470 0 0 {name=l61 lab=vcm}
C {devices/lab_pin.sym} 2200 1530 0 0 {name=l62 lab=s10}
T {1/19 um rppd unit, 5.0 kohm: 11 equal units from VCM, 10 uA; vcmi = 5/11 VCM = 0.25 V, vcmo = 7/11 VCM = 0.35 V} 2240 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1750 0 0 {name=C1 model=cap_cmim w=57.5e-6 l=57.5e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 1720 0 0 {name=l63 lab=vcmi}
C {devices/lab_pin.sym} 0 1780 0 0 {name=l64 lab=vss}
T {4 x 57.5/57.5 um = 19.9 pF on vcmi: 3.75 pF of plates reset to it each cycle; 1.1-3.2 mV peak to peak in bias_op} 40 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1750 0 0 {name=C2 model=cap_cmim w=57.5e-6 l=57.5e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1720 0 0 {name=l65 lab=vcmo}
C {devices/lab_pin.sym} 1100 1780 0 0 {name=l66 lab=vss}
T {2 x 57.5/57.5 um = 9.9 pF on vcmo: 2.45 pF of plates and CMFB references each cycle; 2.2-3.0 mV peak to peak in bias_op} 1140 1800 0 0 0.2 0.2 {}
T {bias: cascoded NMOS sinks of 10 uA (ib1, ib2) mirrored from the bench current into ibias; vc from M7-MP1-MP2-M8} -400 2050 0 0 0.25 0.25 {}
T {No self-biased loop: every branch follows ibias, so no start-up circuit. 35 uA from VDD with the 10 uA and both sinks} -400 2080 0 0 0.25 0.25 {}
T {vcmi and vcmo: rppd string on VCM, decoupled by cap_cmim} -400 2110 0 0 0.25 0.25 {}
