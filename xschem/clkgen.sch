v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=ph1}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=ph1b}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=ph1d}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=ph1db}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=ph2}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=ph2b}
C {devices/opin.sym} -400 -220 0 0 {name=p10 lab=ph2d}
C {devices/opin.sym} -400 -200 0 0 {name=p11 lab=ph2db}
T {clkgen: non-overlapping two phases. ph1 = clk high, ph2 = clk low; phi d = phi OR (phi delayed by an rppd-cap_cmim RC),} -400 -700 0 0 0.3 0.3 {}
T {so it rises with phi and falls about 2 ns after it. Each group enables the other through a second RC on its d phase:} -400 -670 0 0 0.3 0.3 {}
T {the gap is an RC (rppd and cap_cmim, which vary far less over corners than gate delays) plus two gate delays. Outputs drive about 150 fF.} -400 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=clkb_i}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W/L = 0.5/0.13: input inverter of the CLK pin} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 720 30 0 0 {name=l7 lab=clkb_i}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 lab=vdd}
T {W/L = 1/0.13: pull-up of clkb_i} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l9 lab=clk_i}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 lab=clkb_i}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l12 lab=vss}
T {W/L = 0.5/0.13: restores clk polarity} 1460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l14 lab=clkb_i}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l15 lab=clk_i}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l16 lab=vdd}
T {W/L = 1/0.13: pull-up of clk_i} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNN1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=n1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=clkb_i}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
T {W/L = 0.5/0.13: ph1 enable: clk high and the ph2 group low (fb2)} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MNN1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l21 lab=n1}
C {devices/lab_pin.sym} 680 200 0 0 {name=l22 lab=fb2}
C {devices/lab_pin.sym} 720 230 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 720 200 0 0 {name=l24 lab=vss}
T {W/L = 0.5/0.13: as N1A} 760 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPN1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l26 lab=clkb_i}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l27 lab=n_n1}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l28 lab=vdd}
T {W/L = 1/0.13: series pull-up of n1} 1460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MPN1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l29 lab=n_n1}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l30 lab=fb2}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l31 lab=n1}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l32 lab=vdd}
T {W/L = 1/0.13: as N1A} 2160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNN2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 lab=n2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=clk_i}
C {devices/lab_pin.sym} 20 430 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 lab=vss}
T {W/L = 0.5/0.13: ph2 enable: clk low and the ph1 group low (fb1)} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MNN2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=l37 lab=n2}
C {devices/lab_pin.sym} 680 400 0 0 {name=l38 lab=fb1}
C {devices/lab_pin.sym} 720 430 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 720 400 0 0 {name=l40 lab=vss}
T {W/L = 0.5/0.13: as N2A} 760 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MPN2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l42 lab=clk_i}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l43 lab=n_n2}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l44 lab=vdd}
T {W/L = 1/0.13: series pull-up of n2} 1460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MPN2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l45 lab=n_n2}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l46 lab=fb1}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l47 lab=n2}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l48 lab=vdd}
T {W/L = 1/0.13: as N2A} 2160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=a1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=n1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
T {W/L = 0.5/0.13: drives ph1's buffer and the delay RC} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 680 600 0 0 {name=l54 lab=n1}
C {devices/lab_pin.sym} 720 630 0 0 {name=l55 lab=a1}
C {devices/lab_pin.sym} 720 600 0 0 {name=l56 lab=vdd}
T {W/L = 1/0.13: pull-up of a1} 760 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MNO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l57 lab=ph1}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l58 lab=a1}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l60 lab=vss}
T {W/L = 1/0.13: output driver: 150 fF in about 0.3 ns at tt} 1460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MPO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l62 lab=a1}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l63 lab=ph1}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l64 lab=vdd}
T {W/L = 2/0.13: pull-up of ph1} 2160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNOB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l65 lab=ph1b}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 lab=ph1}
C {devices/lab_pin.sym} 20 830 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l68 lab=vss}
T {W/L = 1/0.13: complement driver, 150 fF} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=MPOB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 680 800 0 0 {name=l70 lab=ph1}
C {devices/lab_pin.sym} 720 830 0 0 {name=l71 lab=ph1b}
C {devices/lab_pin.sym} 720 800 0 0 {name=l72 lab=vdd}
T {W/L = 2/0.13: pull-up of ph1b} 760 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 800 0 0 {name=R1A w=0.5e-6 l=57.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l73 lab=a1}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l74 lab=r1a}
T {w/l = 0.5/57.0 um: delay of ph1d's fall: R = 30 kohm with C1A, about 2 ns (1.6-2.8 ns over corners, clk_gap, schematic)} 1460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 800 0 0 {name=C1A model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 770 0 0 {name=l75 lab=r1a}
C {devices/lab_pin.sym} 2100 830 0 0 {name=l76 lab=vss}
T {7.0x7.0 um: delay cap, about 75 fF} 2160 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MND1 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l77 lab=d1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l78 lab=r1a}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l80 lab=vss}
T {W/L = 0.5/0.3: restores the RC edge; L = 0.3 limits its crowbar current} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=MPD1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l82 lab=r1a}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l83 lab=d1}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l84 lab=vdd}
T {W/L = 1/0.3: pull-up of d1} 760 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MNE1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l85 lab=e1}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l86 lab=ph1}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l88 lab=vss}
T {W/L = 0.5/0.13: ph1d = ph1 OR delayed ph1 (inverted)} 1460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=MNE1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 970 0 0 {name=l89 lab=e1}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l90 lab=d1}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2120 1000 0 0 {name=l92 lab=vss}
T {W/L = 0.5/0.13: as E1A} 2160 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPE1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l94 lab=ph1}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l95 lab=n_e1}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l96 lab=vdd}
T {W/L = 1/0.13: series pull-up of e1} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1200 0 0 {name=MPE1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l97 lab=n_e1}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l98 lab=d1}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l99 lab=e1}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l100 lab=vdd}
T {W/L = 1/0.13: as E1A} 760 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MNOD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l101 lab=ph1d}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l102 lab=e1}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l104 lab=vss}
T {W/L = 1/0.13: output driver, 150 fF} 1460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MPOD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l106 lab=e1}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l107 lab=ph1d}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l108 lab=vdd}
T {W/L = 2/0.13: pull-up of ph1d} 2160 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNODB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l109 lab=ph1db}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l110 lab=ph1d}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l112 lab=vss}
T {W/L = 1/0.13: complement driver, 150 fF} 60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1400 0 0 {name=MPODB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1370 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l114 lab=ph1d}
C {devices/lab_pin.sym} 720 1430 0 0 {name=l115 lab=ph1db}
C {devices/lab_pin.sym} 720 1400 0 0 {name=l116 lab=vdd}
T {W/L = 2/0.13: pull-up of ph1db} 760 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1400 0 0 {name=R1B w=0.5e-6 l=100.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 1370 0 0 {name=l117 lab=e1}
C {devices/lab_pin.sym} 1400 1430 0 0 {name=l118 lab=r1b}
T {w/l = 0.5/100.0 um: non-overlap delay: R = 52 kohm with C1B; gap 2.5 ns at ff_cold, 4.3 ns at ss_cold (clk_gap, schematic)} 1460 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1400 0 0 {name=C1B model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1370 0 0 {name=l119 lab=r1b}
C {devices/lab_pin.sym} 2100 1430 0 0 {name=l120 lab=vss}
T {7.0x7.0 um: non-overlap cap, about 75 fF} 2160 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNF1 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l121 lab=fb1}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l122 lab=r1b}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l124 lab=vss}
T {W/L = 0.5/0.3: fb1: the ph1 group, delayed; falls an RC after ph1d falls} 60 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1600 0 0 {name=MPF1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1570 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l126 lab=r1b}
C {devices/lab_pin.sym} 720 1630 0 0 {name=l127 lab=fb1}
C {devices/lab_pin.sym} 720 1600 0 0 {name=l128 lab=vdd}
T {W/L = 1/0.3: pull-up of fb1} 760 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l129 lab=a2}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l130 lab=n2}
C {devices/lab_pin.sym} 1420 1630 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l132 lab=vss}
T {W/L = 0.5/0.13: drives ph2's buffer and the delay RC} 1460 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1600 0 0 {name=MPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1570 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l134 lab=n2}
C {devices/lab_pin.sym} 2120 1630 0 0 {name=l135 lab=a2}
C {devices/lab_pin.sym} 2120 1600 0 0 {name=l136 lab=vdd}
T {W/L = 1/0.13: pull-up of a2} 2160 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l137 lab=ph2}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l138 lab=a2}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l140 lab=vss}
T {W/L = 1/0.13: output driver: 150 fF in about 0.3 ns at tt} 60 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1800 0 0 {name=MPO2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1770 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l142 lab=a2}
C {devices/lab_pin.sym} 720 1830 0 0 {name=l143 lab=ph2}
C {devices/lab_pin.sym} 720 1800 0 0 {name=l144 lab=vdd}
T {W/L = 2/0.13: pull-up of ph2} 760 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1800 0 0 {name=MNOB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1770 0 0 {name=l145 lab=ph2b}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l146 lab=ph2}
C {devices/lab_pin.sym} 1420 1830 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=l148 lab=vss}
T {W/L = 1/0.13: complement driver, 150 fF} 1460 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1800 0 0 {name=MPOB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1770 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l150 lab=ph2}
C {devices/lab_pin.sym} 2120 1830 0 0 {name=l151 lab=ph2b}
C {devices/lab_pin.sym} 2120 1800 0 0 {name=l152 lab=vdd}
T {W/L = 2/0.13: pull-up of ph2b} 2160 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=R2A w=0.5e-6 l=57.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l153 lab=a2}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l154 lab=r2a}
T {w/l = 0.5/57.0 um: delay of ph2d's fall: R = 30 kohm with C2A, about 2 ns (1.6-2.8 ns over corners, clk_gap, schematic)} 60 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 2000 0 0 {name=C2A model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1970 0 0 {name=l155 lab=r2a}
C {devices/lab_pin.sym} 700 2030 0 0 {name=l156 lab=vss}
T {7.0x7.0 um: delay cap, about 75 fF} 760 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2000 0 0 {name=MND2 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1970 0 0 {name=l157 lab=d2}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l158 lab=r2a}
C {devices/lab_pin.sym} 1420 2030 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=l160 lab=vss}
T {W/L = 0.5/0.3: restores the RC edge; L = 0.3 limits its crowbar current} 1460 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2000 0 0 {name=MPD2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1970 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 2080 2000 0 0 {name=l162 lab=r2a}
C {devices/lab_pin.sym} 2120 2030 0 0 {name=l163 lab=d2}
C {devices/lab_pin.sym} 2120 2000 0 0 {name=l164 lab=vdd}
T {W/L = 1/0.3: pull-up of d2} 2160 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MNE2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l165 lab=e2}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l166 lab=ph2}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l168 lab=vss}
T {W/L = 0.5/0.13: ph2d = ph2 OR delayed ph2 (inverted)} 60 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2200 0 0 {name=MNE2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2170 0 0 {name=l169 lab=e2}
C {devices/lab_pin.sym} 680 2200 0 0 {name=l170 lab=d2}
C {devices/lab_pin.sym} 720 2230 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 720 2200 0 0 {name=l172 lab=vss}
T {W/L = 0.5/0.13: as E2A} 760 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2200 0 0 {name=MPE2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2170 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 1380 2200 0 0 {name=l174 lab=ph2}
C {devices/lab_pin.sym} 1420 2230 0 0 {name=l175 lab=n_e2}
C {devices/lab_pin.sym} 1420 2200 0 0 {name=l176 lab=vdd}
T {W/L = 1/0.13: series pull-up of e2} 1460 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2200 0 0 {name=MPE2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2170 0 0 {name=l177 lab=n_e2}
C {devices/lab_pin.sym} 2080 2200 0 0 {name=l178 lab=d2}
C {devices/lab_pin.sym} 2120 2230 0 0 {name=l179 lab=e2}
C {devices/lab_pin.sym} 2120 2200 0 0 {name=l180 lab=vdd}
T {W/L = 1/0.13: as E2A} 2160 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MNOD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l181 lab=ph2d}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l182 lab=e2}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l184 lab=vss}
T {W/L = 1/0.13: output driver, 150 fF} 60 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2400 0 0 {name=MPOD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2370 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 680 2400 0 0 {name=l186 lab=e2}
C {devices/lab_pin.sym} 720 2430 0 0 {name=l187 lab=ph2d}
C {devices/lab_pin.sym} 720 2400 0 0 {name=l188 lab=vdd}
T {W/L = 2/0.13: pull-up of ph2d} 760 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2400 0 0 {name=MNODB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2370 0 0 {name=l189 lab=ph2db}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l190 lab=ph2d}
C {devices/lab_pin.sym} 1420 2430 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1420 2400 0 0 {name=l192 lab=vss}
T {W/L = 1/0.13: complement driver, 150 fF} 1460 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2400 0 0 {name=MPODB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2370 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=l194 lab=ph2d}
C {devices/lab_pin.sym} 2120 2430 0 0 {name=l195 lab=ph2db}
C {devices/lab_pin.sym} 2120 2400 0 0 {name=l196 lab=vdd}
T {W/L = 2/0.13: pull-up of ph2db} 2160 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=R2B w=0.5e-6 l=100.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2570 0 0 {name=l197 lab=e2}
C {devices/lab_pin.sym} 0 2630 0 0 {name=l198 lab=r2b}
T {w/l = 0.5/100.0 um: non-overlap delay: R = 52 kohm with C2B; gap 2.5 ns at ff_cold, 4.3 ns at ss_cold (clk_gap, schematic)} 60 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 2600 0 0 {name=C2B model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2570 0 0 {name=l199 lab=r2b}
C {devices/lab_pin.sym} 700 2630 0 0 {name=l200 lab=vss}
T {7.0x7.0 um: non-overlap cap, about 75 fF} 760 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2600 0 0 {name=MNF2 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2570 0 0 {name=l201 lab=fb2}
C {devices/lab_pin.sym} 1380 2600 0 0 {name=l202 lab=r2b}
C {devices/lab_pin.sym} 1420 2630 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 1420 2600 0 0 {name=l204 lab=vss}
T {W/L = 0.5/0.3: fb2: the ph2 group, delayed; falls an RC after ph2d falls} 1460 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2600 0 0 {name=MPF2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2570 0 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 2080 2600 0 0 {name=l206 lab=r2b}
C {devices/lab_pin.sym} 2120 2630 0 0 {name=l207 lab=fb2}
C {devices/lab_pin.sym} 2120 2600 0 0 {name=l208 lab=vdd}
T {W/L = 1/0.3: pull-up of fb2} 2160 2640 0 0 0.2 0.2 {}
