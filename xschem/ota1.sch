v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota1: fully differential two-stage Miller OTA, PMOS input at vcmi = 0.25 V, SC CMFB to vcmo} -400 -700 0 0 0.4 0.4 {}
T {First stage: PMOS pair M1 (tail M0, mirrored from the ib diode Mbp), NMOS loads M3 (fixed, from Mpa/Mda) and M3b (from the replica M5r/Md of the CMFB-controlled output source).} -400 -660 0 0 0.25 0.25 {}
T {Second stage: NMOS M2, PMOS source M5 at ctrl; Miller Cc (Cc1, Cc2) with rppd Rz (Rz1, Rz2). CMFB: Cm (continuous) and Cs (switched: vcmo/v(ib) in ph2, output/ctrl in ph1) on ctrl.} -400 -635 0 0 0.25 0.25 {}
T {rst: the reset amplifier (Ms, Mr, Mpd, Mpm) holds the output common mode at vcmo through ctrl, so the CMFB caps carry their working charge at release.} -400 -610 0 0 0.25 0.25 {}
T {Bench ota1_ac (extracted, signoff run signoff/ota1.toml, six corners): A0 57.2-62.9 dB, PM 61.6-72.9 deg in the sampling phase and 73.6-83.9 deg in the integration phase, beta fu 31 MHz at ss_hot (integration phase), 132-155 uA; white input noise 7.8-11.9 nV/rtHz (.noise estimate).} -400 -585 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=vcmo}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=ib}
C {devices/ipin.sym} -400 -160 0 0 {name=p9 lab=ph1}
C {devices/ipin.sym} -400 -130 0 0 {name=p10 lab=ph1b}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=ph2}
C {devices/ipin.sym} -400 -70 0 0 {name=p12 lab=ph2b}
C {devices/ipin.sym} -400 -40 0 0 {name=p13 lab=rst}
C {devices/ipin.sym} -400 -10 0 0 {name=p14 lab=rstb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=Mbp l=0.5u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {W/L = 20/0.5, 5 fingers of 4 um: diode for the 10 uA sunk at ib (2 uA a finger, the unit of every PMOS mirror here); v(ib) = 0.60 V at ss_cold, 0.93 V at ff_cold} 90 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M0 l=0.5u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l8 lab=vdd}
T {W/L = 96/0.5, 24 fingers: tail 48 uA; Vsd 0.40 V at ss_cold against Vdsat 0.11 V} 790 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=M1p l=0.5u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l11 lab=n1p}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l12 lab=tail}
T {W/L = 200/0.5, 40 fingers of 5 um (100 um2, for 1/f): weak inversion at 24 uA, gm 0.50 mS at ss_hot (>= 0.27 mS); fingers <= 5 um (a single 100 um finger models 0.27 V more |Vth|); bulk on the tail} 1490 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=M1n l=0.5u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -330 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 2120 -270 0 0 {name=l15 lab=n1n}
C {devices/lab_pin.sym} 2120 -300 0 0 {name=l16 lab=tail}
T {matched to M1p (separate instance)} 2190 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M3p l=5u w=18.75u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l17 lab=n1p}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l18 lab=vb3a}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l20 lab=vss}
T {W/L = 18.75/5, 3 fingers: fixed part (18 uA) of the first-stage load; with M3bp 125 um2 a side for 1/f; Vds 0.30 V against Vdsat 0.23 V at ss_hot} 90 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -80 0 0 {name=M3n l=5u w=18.75u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -110 0 0 {name=l21 lab=n1n}
C {devices/lab_pin.sym} 680 -80 0 0 {name=l22 lab=vb3a}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l24 lab=vss}
T {matched to M3p} 790 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -80 0 0 {name=M3bp l=5u w=6.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -110 0 0 {name=l25 lab=n1p}
C {devices/lab_pin.sym} 1380 -80 0 0 {name=l26 lab=vb3}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1420 -80 0 0 {name=l28 lab=vss}
T {W/L = 6.25/5, one finger: controlled part (6 uA) of the load; only a quarter of the load answers ctrl, which keeps the common-mode loop through the first stage slow (CM phase margin > 100 deg)} 1490 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -80 0 0 {name=M3bn l=5u w=6.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -110 0 0 {name=l29 lab=n1n}
C {devices/lab_pin.sym} 2080 -80 0 0 {name=l30 lab=vb3}
C {devices/lab_pin.sym} 2120 -50 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2120 -80 0 0 {name=l32 lab=vss}
T {matched to M3bp} 2190 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=Mda l=5u w=6.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 0 {name=l33 lab=vb3a}
C {devices/lab_pin.sym} -20 140 0 0 {name=l34 lab=vb3a}
C {devices/lab_pin.sym} 20 170 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 140 0 0 {name=l36 lab=vss}
T {W/L = 6.25/5, one M3 finger: diode of the fixed load bias, 6 uA from Mpa} 90 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 140 0 0 {name=Mpa l=0.5u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 110 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 680 140 0 0 {name=l38 lab=ib}
C {devices/lab_pin.sym} 720 170 0 0 {name=l39 lab=vb3a}
C {devices/lab_pin.sym} 720 140 0 0 {name=l40 lab=vdd}
T {W/L = 12/0.5, 3 fingers: 6 uA from the ib mirror into Mda} 790 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 140 0 0 {name=Md l=5u w=6.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 110 0 0 {name=l41 lab=vb3}
C {devices/lab_pin.sym} 1380 140 0 0 {name=l42 lab=vb3}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1420 140 0 0 {name=l44 lab=vss}
T {W/L = 6.25/5, one M3 finger: diode that sets M3b from M5r, so the first-stage common mode follows the CMFB control} 1490 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 140 0 0 {name=M5r l=0.5u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 110 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 2080 140 0 0 {name=l46 lab=ctrl}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l47 lab=vb3}
C {devices/lab_pin.sym} 2120 140 0 0 {name=l48 lab=vdd}
T {W/L = 12/0.5, 3 fingers: replica of M5 (3/18), 6 uA into Md at ctrl = v(ib): 18 + 6 uA = half the tail} 2190 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M2p l=1.35u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l49 lab=outp}
C {devices/lab_pin.sym} -20 360 0 0 {name=l50 lab=n1p}
C {devices/lab_pin.sym} 20 390 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 360 0 0 {name=l52 lab=vss}
T {W/L = 24/1.35, 6 fingers: the gate area of the former 32/1 (32.4 um2), so n1's load and Cc need not grow, at 0.56 of its W/L: Vgs 0.25-0.38 V lifts n1 by 33 mV, which keeps the loads M3 saturated at ff, 110 C (17 mV over Vdsat, where 32/1 left them 16 mV under it and the gain at 52.7 dB), and the longer L lowers gds by a quarter; second stage 36 uA, gm 0.40 mS at ss_hot} 90 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 360 0 0 {name=M2n l=1.35u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 0 {name=l53 lab=outn}
C {devices/lab_pin.sym} 680 360 0 0 {name=l54 lab=n1n}
C {devices/lab_pin.sym} 720 390 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 720 360 0 0 {name=l56 lab=vss}
T {matched to M2p} 790 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 360 0 0 {name=M5p l=0.5u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l58 lab=ctrl}
C {devices/lab_pin.sym} 1420 390 0 0 {name=l59 lab=outp}
C {devices/lab_pin.sym} 1420 360 0 0 {name=l60 lab=vdd}
T {W/L = 72/0.5, 18 fingers: 36 uA source at ctrl = v(ib); its gate is the CMFB control} 1490 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 360 0 0 {name=M5n l=0.5u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2080 360 0 0 {name=l62 lab=ctrl}
C {devices/lab_pin.sym} 2120 390 0 0 {name=l63 lab=outn}
C {devices/lab_pin.sym} 2120 360 0 0 {name=l64 lab=vdd}
T {matched to M5p} 2190 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 580 0 0 {name=Rz1p model=rppd w=0.5e-6 l=4.5e-6 m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 550 0 0 {name=l65 lab=n1p}
C {devices/lab_pin.sym} 0 610 0 0 {name=l66 lab=zmp}
T {rppd 0.5 x 4.5 um, two in series (Rz1p, Rz2p), 4.85 kohm: the Miller zero near the output pole, about (1 + CL/Cc)/gm2, which holds the sampling phase's margin (beta 0.81 with int2's and ffsum's load on x1); two units keep row 4 as low as before} 90 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 580 0 0 {name=Rz1n model=rppd w=0.5e-6 l=4.5e-6 m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 700 550 0 0 {name=l67 lab=n1n}
C {devices/lab_pin.sym} 700 610 0 0 {name=l68 lab=zmn}
T {matched to Rz1p} 790 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 580 0 0 {name=Rz2p model=rppd w=0.5e-6 l=4.5e-6 m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 4200 550 0 0 {name=l169 lab=zp}
C {devices/lab_pin.sym} 4200 610 0 0 {name=l170 lab=zmp}
T {second half of Rz, in series with Rz1p} 4290 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4900 580 0 0 {name=Rz2n model=rppd w=0.5e-6 l=4.5e-6 m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 4900 550 0 0 {name=l171 lab=zn}
C {devices/lab_pin.sym} 4900 610 0 0 {name=l172 lab=zmn}
T {matched to Rz2p} 4990 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 580 0 0 {name=Cc1p model=cap_cmim w=18.9e-6 l=27e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 550 0 0 {name=l69 lab=zp}
C {devices/lab_pin.sym} 1400 610 0 0 {name=l70 lab=outp}
T {cap_cmim 18.9 x 27 um, 0.77 pF, with Cc2p 1.54 pF in all (a plate is 30 um at most, and the cap row stands 27 um tall): with Rz the integration phase crosses at 31 MHz at ss_hot, no faster than with 1.1 pF and 2.4 kohm, so the folded noise does not rise there} 1490 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 580 0 0 {name=Cc1n model=cap_cmim w=18.9e-6 l=27e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 550 0 0 {name=l71 lab=zn}
C {devices/lab_pin.sym} 2100 610 0 0 {name=l72 lab=outn}
T {matched to Cc1p} 2190 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 580 0 0 {name=Cc2p model=cap_cmim w=18.9e-6 l=27e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 550 0 0 {name=l165 lab=zp}
C {devices/lab_pin.sym} 2800 610 0 0 {name=l166 lab=outp}
T {second half of the Miller cap, beside Cc1p} 2890 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 580 0 0 {name=Cc2n model=cap_cmim w=18.9e-6 l=27e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 550 0 0 {name=l167 lab=zn}
C {devices/lab_pin.sym} 3500 610 0 0 {name=l168 lab=outn}
T {matched to Cc2p} 3590 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=Cmp model=cap_cmim w=7.25e-6 l=27e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l73 lab=outp}
C {devices/lab_pin.sym} 0 830 0 0 {name=l74 lab=ctrl}
T {cap_cmim 7.25 x 27 um, 0.30 pF (the value of the former 14 x 14 um, drawn 27 um tall for the cap row): CMFB sense cap, output to ctrl} 90 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 800 0 0 {name=Cmn model=cap_cmim w=7.25e-6 l=27e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 770 0 0 {name=l75 lab=outn}
C {devices/lab_pin.sym} 700 830 0 0 {name=l76 lab=ctrl}
T {matched to Cmp} 790 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 800 0 0 {name=Csp model=cap_cmim w=3e-6 l=27e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l77 lab=sap}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l78 lab=sbp}
T {cap_cmim 3 x 27 um, 0.124 pF (the area of the former 9 x 9 um, drawn 27 um tall for the cap row): switched CMFB cap, Cs/Cm = 0.42 (>= 1/4): vcmo to v(ib) in ph2, output to ctrl in ph1} 1490 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 800 0 0 {name=Csn model=cap_cmim w=3e-6 l=27e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 770 0 0 {name=l79 lab=san}
C {devices/lab_pin.sym} 2100 830 0 0 {name=l80 lab=sbn}
T {matched to Csp} 2190 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=Sa1p l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 0 {name=l81 lab=sap}
C {devices/lab_pin.sym} -20 1020 0 0 {name=l82 lab=ph1}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l83 lab=outp}
C {devices/lab_pin.sym} 20 1020 0 0 {name=l84 lab=vss}
T {NMOS 0.3/0.3: Cs plate to the output (0.2-0.5 V) in ph1; Ron x Cs < 3 ns at ss_cold; small for low charge injection} 90 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1020 0 0 {name=Sa1n l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 990 0 0 {name=l85 lab=san}
C {devices/lab_pin.sym} 680 1020 0 0 {name=l86 lab=ph1}
C {devices/lab_pin.sym} 720 1050 0 0 {name=l87 lab=outn}
C {devices/lab_pin.sym} 720 1020 0 0 {name=l88 lab=vss}
T {as Sa1p} 790 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1020 0 0 {name=Sa2p l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 990 0 0 {name=l89 lab=sap}
C {devices/lab_pin.sym} 1380 1020 0 0 {name=l90 lab=ph2}
C {devices/lab_pin.sym} 1420 1050 0 0 {name=l91 lab=vcmo}
C {devices/lab_pin.sym} 1420 1020 0 0 {name=l92 lab=vss}
T {NMOS 0.3/0.3: Cs plate to vcmo in ph2} 1490 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1020 0 0 {name=Sa2n l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 990 0 0 {name=l93 lab=san}
C {devices/lab_pin.sym} 2080 1020 0 0 {name=l94 lab=ph2}
C {devices/lab_pin.sym} 2120 1050 0 0 {name=l95 lab=vcmo}
C {devices/lab_pin.sym} 2120 1020 0 0 {name=l96 lab=vss}
T {as Sa2p} 2190 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1240 0 0 {name=Sb1pn l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1210 0 0 {name=l97 lab=sbp}
C {devices/lab_pin.sym} -20 1240 0 0 {name=l98 lab=ph1}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l99 lab=ctrl}
C {devices/lab_pin.sym} 20 1240 0 0 {name=l100 lab=vss}
T {transmission gate NMOS 0.5/0.5 + PMOS 1/0.13: Cs plate to ctrl (0.5-0.95 V) in ph1; L = 0.5 um NMOS for its lower Vth, worst 33 kohm at 0.6 V, ss_cold (4 ns on Cs)} 90 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1240 0 0 {name=Sb1pp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1210 0 0 {name=l101 lab=ctrl}
C {devices/lab_pin.sym} 680 1240 0 0 {name=l102 lab=ph1b}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l103 lab=sbp}
C {devices/lab_pin.sym} 720 1240 0 0 {name=l104 lab=vdd}
T {PMOS half of the ph1 gate to ctrl} 790 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1240 0 0 {name=Sb1nn l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1210 0 0 {name=l105 lab=sbn}
C {devices/lab_pin.sym} 1380 1240 0 0 {name=l106 lab=ph1}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l107 lab=ctrl}
C {devices/lab_pin.sym} 1420 1240 0 0 {name=l108 lab=vss}
T {as Sb1pn} 1490 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1240 0 0 {name=Sb1np l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1210 0 0 {name=l109 lab=ctrl}
C {devices/lab_pin.sym} 2080 1240 0 0 {name=l110 lab=ph1b}
C {devices/lab_pin.sym} 2120 1270 0 0 {name=l111 lab=sbn}
C {devices/lab_pin.sym} 2120 1240 0 0 {name=l112 lab=vdd}
T {as Sb1pp} 2190 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1460 0 0 {name=Sb2pn l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l113 lab=sbp}
C {devices/lab_pin.sym} -20 1460 0 0 {name=l114 lab=ph2}
C {devices/lab_pin.sym} 20 1490 0 0 {name=l115 lab=ib}
C {devices/lab_pin.sym} 20 1460 0 0 {name=l116 lab=vss}
T {transmission gate: Cs plate to v(ib), the nominal ctrl, in ph2} 90 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1460 0 0 {name=Sb2pp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1430 0 0 {name=l117 lab=ib}
C {devices/lab_pin.sym} 680 1460 0 0 {name=l118 lab=ph2b}
C {devices/lab_pin.sym} 720 1490 0 0 {name=l119 lab=sbp}
C {devices/lab_pin.sym} 720 1460 0 0 {name=l120 lab=vdd}
T {PMOS half of the ph2 gate to v(ib)} 790 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1460 0 0 {name=Sb2nn l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l121 lab=sbn}
C {devices/lab_pin.sym} 1380 1460 0 0 {name=l122 lab=ph2}
C {devices/lab_pin.sym} 1420 1490 0 0 {name=l123 lab=ib}
C {devices/lab_pin.sym} 1420 1460 0 0 {name=l124 lab=vss}
T {as Sb2pn} 1490 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1460 0 0 {name=Sb2np l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1430 0 0 {name=l125 lab=ib}
C {devices/lab_pin.sym} 2080 1460 0 0 {name=l126 lab=ph2b}
C {devices/lab_pin.sym} 2120 1490 0 0 {name=l127 lab=sbn}
C {devices/lab_pin.sym} 2120 1460 0 0 {name=l128 lab=vdd}
T {as Sb2pp} 2190 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=Msp l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l129 lab=xd}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l130 lab=outp}
C {devices/lab_pin.sym} 20 1710 0 0 {name=l131 lab=es}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l132 lab=vss}
T {reset amplifier (on only while rst): NMOS 1/2 pair senses the outputs against vcmo and drives ctrl, so that the outputs sit at vcmo and Cm holds its working charge at release; 5-9 uA while on} 90 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1680 0 0 {name=Msn l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1650 0 0 {name=l133 lab=xd}
C {devices/lab_pin.sym} 680 1680 0 0 {name=l134 lab=outn}
C {devices/lab_pin.sym} 720 1710 0 0 {name=l135 lab=es}
C {devices/lab_pin.sym} 720 1680 0 0 {name=l136 lab=vss}
T {as Msp} 790 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1680 0 0 {name=Mr1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1650 0 0 {name=l137 lab=xe}
C {devices/lab_pin.sym} 1380 1680 0 0 {name=l138 lab=vcmo}
C {devices/lab_pin.sym} 1420 1710 0 0 {name=l139 lab=es}
C {devices/lab_pin.sym} 1420 1680 0 0 {name=l140 lab=vss}
T {reference side at vcmo, matched to Msp} 1490 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1680 0 0 {name=Mr2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1650 0 0 {name=l141 lab=xe}
C {devices/lab_pin.sym} 2080 1680 0 0 {name=l142 lab=vcmo}
C {devices/lab_pin.sym} 2120 1710 0 0 {name=l143 lab=es}
C {devices/lab_pin.sym} 2120 1680 0 0 {name=l144 lab=vss}
T {reference side at vcmo, matched to Msn} 2190 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=Mpd l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l146 lab=xd}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l147 lab=xd}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l148 lab=vdd}
T {PMOS 1/1 mirror diode} 90 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1900 0 0 {name=Mpm l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1870 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 680 1900 0 0 {name=l150 lab=xd}
C {devices/lab_pin.sym} 720 1930 0 0 {name=l151 lab=xe}
C {devices/lab_pin.sym} 720 1900 0 0 {name=l152 lab=vdd}
T {PMOS 1/1 mirror output: output CM above vcmo raises ctrl} 790 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1900 0 0 {name=Men l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1870 0 0 {name=l153 lab=es}
C {devices/lab_pin.sym} 1380 1900 0 0 {name=l154 lab=rst}
C {devices/lab_pin.sym} 1420 1930 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1420 1900 0 0 {name=l156 lab=vss}
T {NMOS 2/0.5: enables the reset amplifier while rst} 1490 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1900 0 0 {name=Srn l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1870 0 0 {name=l157 lab=xe}
C {devices/lab_pin.sym} 2080 1900 0 0 {name=l158 lab=rst}
C {devices/lab_pin.sym} 2120 1930 0 0 {name=l159 lab=ctrl}
C {devices/lab_pin.sym} 2120 1900 0 0 {name=l160 lab=vss}
T {transmission gate to ctrl while rst, NMOS 1/0.5} 2190 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2120 0 0 {name=Srp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2090 0 0 {name=l161 lab=ctrl}
C {devices/lab_pin.sym} -20 2120 0 0 {name=l162 lab=rstb}
C {devices/lab_pin.sym} 20 2150 0 0 {name=l163 lab=xe}
C {devices/lab_pin.sym} 20 2120 0 0 {name=l164 lab=vdd}
T {transmission gate to ctrl while rst, PMOS 1/0.13} 90 2070 0 0 0.2 0.2 {}
