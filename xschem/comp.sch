v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=q}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=qb}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=ready}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=dout}
T {comp: PMOS-input StrongARM (inputs at vcmi = 0.25 V), evaluates while clk is high, outputs reset low.} -400 -700 0 0 0.3 0.3 {}
T {sp goes high when inp > inn at the strobe. Skewed inverters into a NAND SR latch hold q through reset.} -400 -670 0 0 0.3 0.3 {}
T {ready = AOI22 = NOT(spb.snb + q.qb): high once sp or sn has crossed the inverters' high threshold AND the NAND latch has settled (q, qb apart), low in reset; so en, da and db never see q = qb = 1 during a slow decision (DR-2).} -400 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNCK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=clkb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W/L = 0.5/0.13: clock inverter: drives the tail, four reset gates and the two 15 fF kick-cancel caps (about 40 fF) in about 0.3 ns} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPCK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 720 30 0 0 {name=l7 lab=clkb}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 lab=vdd}
T {W/L = 1/0.13: pull-up of clkb} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MT l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 lab=clkb}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l12 lab=vdd}
T {W/L = 0.5/1: weak tail switch: limits the current, so the pair runs at low overdrive and amplifies before the latch fires (offset); 1 mV resolves in under 8 ns at ss (comp_res, schematic)} 1460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l15 lab=x1}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l16 lab=vdd}
T {W/L = 4/0.3: input pair: 2.2 mV um / sqrt(WL) gives 2.0 mV a device, 2.8 mV for the pair; area kept small for kickback} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=x2}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=vdd}
T {W/L = 4/0.3: input pair, separate instance from M1 for mismatch} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l21 lab=x1}
C {devices/lab_pin.sym} 680 200 0 0 {name=l22 lab=sp}
C {devices/lab_pin.sym} 720 230 0 0 {name=l23 lab=sn}
C {devices/lab_pin.sym} 720 200 0 0 {name=l24 lab=vdd}
T {W/L = 2/0.5: cross-coupled PMOS: its Vth counts about 0.2x at the input, so 1 um2 keeps it under 0.7 mV} 760 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l25 lab=x2}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l26 lab=sn}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l27 lab=sp}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l28 lab=vdd}
T {W/L = 2/0.5: cross-coupled PMOS, matched to M3} 1460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=M5 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l29 lab=sn}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l30 lab=sp}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l32 lab=vss}
T {W/L = 2/0.4: cross-coupled NMOS: its Vth counts about 0.15x at the input; 0.8 um2 keeps it under 1 mV} 2160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M6 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 lab=sp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=sn}
C {devices/lab_pin.sym} 20 430 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 lab=vss}
T {W/L = 2/0.4: cross-coupled NMOS, matched to M5} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 400 0 0 {name=CK1 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 370 0 0 {name=l37 lab=inp}
C {devices/lab_pin.sym} 700 430 0 0 {name=l38 lab=clkb}
T {3.1x3.1 um: 15 fF kick cancel: clkb rises as the pair's tail and drains fall in reset; holds the input common mode at the strobe within 5 mV} 760 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=CK2 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l39 lab=inn}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l40 lab=clkb}
T {3.1x3.1 um: kickback cancel, matched to CK1} 1460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 400 0 0 {name=CN1 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 370 0 0 {name=l41 lab=inp}
C {devices/lab_pin.sym} 2100 430 0 0 {name=l42 lab=x2}
T {2.0x2.0 um: 6 fF: x2's droop as the latch splits reaches inp as it reaches inn through M2's triode Cgd; differential kick under 0.3 mV} 2160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CN2 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l43 lab=inn}
C {devices/lab_pin.sym} 0 630 0 0 {name=l44 lab=x1}
T {2.0x2.0 um: the same for x1 into inn, matched to CN1} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l45 lab=x1}
C {devices/lab_pin.sym} 680 600 0 0 {name=l46 lab=clkb}
C {devices/lab_pin.sym} 720 630 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 720 600 0 0 {name=l48 lab=vss}
T {W/L = 0.3/0.13: reset of x1 to vss while clk is low} 760 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l49 lab=x2}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l50 lab=clkb}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l52 lab=vss}
T {W/L = 0.3/0.13: reset of x2, matched to MR1} 1460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l53 lab=sn}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l54 lab=clkb}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l56 lab=vss}
T {W/L = 0.3/0.13: reset of sn to vss} 2160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l57 lab=sp}
C {devices/lab_pin.sym} -20 800 0 0 {name=l58 lab=clkb}
C {devices/lab_pin.sym} 20 830 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l60 lab=vss}
T {W/L = 0.3/0.13: reset of sp, matched to MR3} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MNSP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 0 {name=l61 lab=spb}
C {devices/lab_pin.sym} 680 800 0 0 {name=l62 lab=sp}
C {devices/lab_pin.sym} 720 830 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 720 800 0 0 {name=l64 lab=vss}
T {W/L = 0.3/0.5: skewed inverter (weak long NMOS): trips near 0.65 V, above the outputs' common rise before they split} 760 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MPSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l66 lab=sp}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l67 lab=spb}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l68 lab=vdd}
T {W/L = 1/0.13: pull-up of spb} 1460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MNSN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 0 {name=l69 lab=snb}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l70 lab=sn}
C {devices/lab_pin.sym} 2120 830 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2120 800 0 0 {name=l72 lab=vss}
T {W/L = 0.3/0.5: as MNSP: equal load on sn and sp} 2160 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l74 lab=sn}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l75 lab=snb}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l76 lab=vdd}
T {W/L = 1/0.13: pull-up of snb} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1000 0 0 {name=MNLQA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 0 {name=l77 lab=q}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l78 lab=spb}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l79 lab=n_lq}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l80 lab=vss}
T {W/L = 0.6/0.13: NAND latch: q drives dacgate (about 10 fF)} 760 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MNLQB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l81 lab=n_lq}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l82 lab=qb}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l84 lab=vss}
T {W/L = 0.6/0.13: stack of q} 1460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=MPLQA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 970 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l86 lab=spb}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l87 lab=q}
C {devices/lab_pin.sym} 2120 1000 0 0 {name=l88 lab=vdd}
T {W/L = 0.6/0.13: pull-up of q} 2160 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPLQB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l90 lab=qb}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l91 lab=q}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l92 lab=vdd}
T {W/L = 0.6/0.13: as LQA} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=MNLQBA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l93 lab=qb}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l94 lab=snb}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l95 lab=n_lqb}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l96 lab=vss}
T {W/L = 0.6/0.13: NAND latch, mirror of LQ: qb drives dacgate (about 10 fF)} 760 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MNLQBB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l97 lab=n_lqb}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l98 lab=q}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l100 lab=vss}
T {W/L = 0.6/0.13: stack of qb} 1460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MPLQBA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l102 lab=snb}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l103 lab=qb}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l104 lab=vdd}
T {W/L = 0.6/0.13: pull-up of qb} 2160 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPLQBB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l106 lab=q}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l107 lab=qb}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l108 lab=vdd}
T {W/L = 0.6/0.13: as LQBA} 60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1400 0 0 {name=MNRDYA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1370 0 0 {name=l109 lab=ready}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l110 lab=spb}
C {devices/lab_pin.sym} 720 1430 0 0 {name=l111 lab=n_rdy}
C {devices/lab_pin.sym} 720 1400 0 0 {name=l112 lab=vss}
T {W/L = 0.4/0.13: ready: high once one output has tripped its inverter} 760 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=MNRDYB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l113 lab=n_rdy}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l114 lab=snb}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l116 lab=vss}
T {W/L = 0.4/0.13: stack of ready} 1460 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1400 0 0 {name=MPRDYA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1370 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=l118 lab=spb}
C {devices/lab_pin.sym} 2120 1430 0 0 {name=l119 lab=p_rdy}
C {devices/lab_pin.sym} 2120 1400 0 0 {name=l120 lab=vdd}
T {W/L = 0.4/0.13: pull-up of ready, first pair (spb or snb low), to p_rdy} 2160 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPRDYB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l122 lab=snb}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l123 lab=p_rdy}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l124 lab=vdd}
T {W/L = 0.4/0.13: as RDYA} 60 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1600 0 0 {name=MNDO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1570 0 0 {name=l125 lab=doutb}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l126 lab=q}
C {devices/lab_pin.sym} 720 1630 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 720 1600 0 0 {name=l128 lab=vss}
T {W/L = 0.3/0.13: dout buffer, first stage: small load on q} 760 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1600 0 0 {name=MPDO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l130 lab=q}
C {devices/lab_pin.sym} 1420 1630 0 0 {name=l131 lab=doutb}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l132 lab=vdd}
T {W/L = 0.6/0.13: pull-up of doutb} 1460 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1600 0 0 {name=MNDO2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1570 0 0 {name=l133 lab=dout}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l134 lab=doutb}
C {devices/lab_pin.sym} 2120 1630 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2120 1600 0 0 {name=l136 lab=vss}
T {W/L = 0.6/0.13: dout buffer: 10 fF pin load in under 0.3 ns} 2160 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPDO2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l138 lab=doutb}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l139 lab=dout}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l140 lab=vdd}
T {W/L = 1.2/0.13: pull-up of dout} 60 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2000 0 0 {name=MPRDYC l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1970 0 0 {name=l201 lab=p_rdy}
C {devices/lab_pin.sym} 680 2000 0 0 {name=l202 lab=q}
C {devices/lab_pin.sym} 720 2030 0 0 {name=l203 lab=ready}
C {devices/lab_pin.sym} 720 2000 0 0 {name=l204 lab=vdd}
T {W/L = 0.4/0.13: pull-up of ready, second pair (q or qb low: the latch has settled)} 760 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2000 0 0 {name=MPRDYD l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1970 0 0 {name=l205 lab=p_rdy}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l206 lab=qb}
C {devices/lab_pin.sym} 1420 2030 0 0 {name=l207 lab=ready}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=l208 lab=vdd}
T {W/L = 0.4/0.13: as RDYC} 1460 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2000 0 0 {name=MNRDYC l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1970 0 0 {name=l209 lab=ready}
C {devices/lab_pin.sym} 2080 2000 0 0 {name=l210 lab=q}
C {devices/lab_pin.sym} 2120 2030 0 0 {name=l211 lab=n_rdq}
C {devices/lab_pin.sym} 2120 2000 0 0 {name=l212 lab=vss}
T {W/L = 0.4/0.13: pulls ready low while q = qb = 1 (the latch in transition)} 2160 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MNRDYD l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l213 lab=n_rdq}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l214 lab=qb}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l216 lab=vss}
T {W/L = 0.4/0.13: stack of RDYC} 60 2240 0 0 0.2 0.2 {}
