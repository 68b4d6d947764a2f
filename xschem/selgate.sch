v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=ph}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=rst}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=test}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=tsel}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=ein}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=einb}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=es}
C {devices/opin.sym} -400 -220 0 0 {name=p10 lab=esb}
C {devices/opin.sym} -400 -200 0 0 {name=p11 lab=ex}
C {devices/opin.sym} -400 -180 0 0 {name=p12 lab=exb}
C {devices/opin.sym} -400 -160 0 0 {name=p13 lab=rsto}
C {devices/opin.sym} -400 -140 0 0 {name=p14 lab=rstob}
T {selgate: ein = ph AND NOT test; es = ph AND test AND NOT tsel; ex = ph AND test AND tsel;} -400 -700 0 0 0.3 0.3 {}
T {rsto = rst buffered; all with complements. test, tsel, rst are static. Loads about 100 fF each.} -400 -670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNT0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=testb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=test}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W/L = 0.3/0.13: static level, minimum useful size} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPT0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=test}
C {devices/lab_pin.sym} 720 30 0 0 {name=l7 lab=testb}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 lab=vdd}
T {W/L = 0.6/0.13: pull-up of testb} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNS0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l9 lab=tselb}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 lab=tsel}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l12 lab=vss}
T {W/L = 0.3/0.13: static level, minimum useful size} 1460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPS0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l14 lab=tsel}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l15 lab=tselb}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l16 lab=vdd}
T {W/L = 0.6/0.13: pull-up of tselb} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNGIA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=einx}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=ph}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=n_gi}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
T {W/L = 0.5/0.13: ein = ph AND NOT test (inverted)} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MNGIB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l21 lab=n_gi}
C {devices/lab_pin.sym} 680 200 0 0 {name=l22 lab=testb}
C {devices/lab_pin.sym} 720 230 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 720 200 0 0 {name=l24 lab=vss}
T {W/L = 0.5/0.13: stack of einx} 760 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPGIA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l26 lab=ph}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l27 lab=einx}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l28 lab=vdd}
T {W/L = 0.5/0.13: pull-up of einx} 1460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MPGIB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l30 lab=testb}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l31 lab=einx}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l32 lab=vdd}
T {W/L = 0.5/0.13: as GIA} 2160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 lab=ein}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=einx}
C {devices/lab_pin.sym} 20 430 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 lab=vss}
T {W/L = 1/0.13: ein driver: 100 fF} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MPI0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 680 400 0 0 {name=l38 lab=einx}
C {devices/lab_pin.sym} 720 430 0 0 {name=l39 lab=ein}
C {devices/lab_pin.sym} 720 400 0 0 {name=l40 lab=vdd}
T {W/L = 2/0.13: pull-up of ein} 760 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MNI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l41 lab=einb}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l42 lab=ein}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l44 lab=vss}
T {W/L = 1/0.13: einb driver: 100 fF} 1460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MPI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l46 lab=ein}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l47 lab=einb}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l48 lab=vdd}
T {W/L = 2/0.13: pull-up of einb} 2160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNGSA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=esx}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=ph}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=n_gs1}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
T {W/L = 0.6/0.13: es = ph AND test AND NOT tsel (inverted)} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MNGSB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l53 lab=n_gs1}
C {devices/lab_pin.sym} 680 600 0 0 {name=l54 lab=test}
C {devices/lab_pin.sym} 720 630 0 0 {name=l55 lab=n_gs2}
C {devices/lab_pin.sym} 720 600 0 0 {name=l56 lab=vss}
T {W/L = 0.6/0.13: stack of esx} 760 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MNGSC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l57 lab=n_gs2}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l58 lab=tselb}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l60 lab=vss}
T {W/L = 0.6/0.13: stack of esx} 1460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MPGSA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l62 lab=ph}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l63 lab=esx}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l64 lab=vdd}
T {W/L = 0.5/0.13: pull-up of esx} 2160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPGSB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 lab=test}
C {devices/lab_pin.sym} 20 830 0 0 {name=l67 lab=esx}
C {devices/lab_pin.sym} 20 800 0 0 {name=l68 lab=vdd}
T {W/L = 0.5/0.13: as GSA} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=MPGSC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 680 800 0 0 {name=l70 lab=tselb}
C {devices/lab_pin.sym} 720 830 0 0 {name=l71 lab=esx}
C {devices/lab_pin.sym} 720 800 0 0 {name=l72 lab=vdd}
T {W/L = 0.5/0.13: as GSA} 760 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MNS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l73 lab=es}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l74 lab=esx}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l76 lab=vss}
T {W/L = 1/0.13: es driver: 100 fF} 1460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MPS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l78 lab=esx}
C {devices/lab_pin.sym} 2120 830 0 0 {name=l79 lab=es}
C {devices/lab_pin.sym} 2120 800 0 0 {name=l80 lab=vdd}
T {W/L = 2/0.13: pull-up of es} 2160 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l81 lab=esb}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l82 lab=es}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l84 lab=vss}
T {W/L = 1/0.13: esb driver: 100 fF} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=MPS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l86 lab=es}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l87 lab=esb}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l88 lab=vdd}
T {W/L = 2/0.13: pull-up of esb} 760 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MNGXA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l89 lab=exx}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l90 lab=ph}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l91 lab=n_gx1}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l92 lab=vss}
T {W/L = 0.6/0.13: ex = ph AND test AND tsel (inverted)} 1460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=MNGXB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 970 0 0 {name=l93 lab=n_gx1}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l94 lab=test}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l95 lab=n_gx2}
C {devices/lab_pin.sym} 2120 1000 0 0 {name=l96 lab=vss}
T {W/L = 0.6/0.13: stack of exx} 2160 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNGXC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l97 lab=n_gx2}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=tsel}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l100 lab=vss}
T {W/L = 0.6/0.13: stack of exx} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1200 0 0 {name=MPGXA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l102 lab=ph}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l103 lab=exx}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l104 lab=vdd}
T {W/L = 0.5/0.13: pull-up of exx} 760 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MPGXB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l106 lab=test}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l107 lab=exx}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l108 lab=vdd}
T {W/L = 0.5/0.13: as GXA} 1460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MPGXC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l110 lab=tsel}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l111 lab=exx}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l112 lab=vdd}
T {W/L = 0.5/0.13: as GXA} 2160 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNX1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l113 lab=ex}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l114 lab=exx}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l116 lab=vss}
T {W/L = 1/0.13: ex driver: 100 fF} 60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1400 0 0 {name=MPX1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1370 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l118 lab=exx}
C {devices/lab_pin.sym} 720 1430 0 0 {name=l119 lab=ex}
C {devices/lab_pin.sym} 720 1400 0 0 {name=l120 lab=vdd}
T {W/L = 2/0.13: pull-up of ex} 760 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=MNX2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l121 lab=exb}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l122 lab=ex}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l124 lab=vss}
T {W/L = 1/0.13: exb driver: 100 fF} 1460 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1400 0 0 {name=MPX2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1370 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=l126 lab=ex}
C {devices/lab_pin.sym} 2120 1430 0 0 {name=l127 lab=exb}
C {devices/lab_pin.sym} 2120 1400 0 0 {name=l128 lab=vdd}
T {W/L = 2/0.13: pull-up of exb} 2160 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNR0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l129 lab=rstx}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l130 lab=rst}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l132 lab=vss}
T {W/L = 0.3/0.13: input inverter of the RST pin} 60 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1600 0 0 {name=MPR0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1570 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l134 lab=rst}
C {devices/lab_pin.sym} 720 1630 0 0 {name=l135 lab=rstx}
C {devices/lab_pin.sym} 720 1600 0 0 {name=l136 lab=vdd}
T {W/L = 0.6/0.13: pull-up of rstx} 760 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MNR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l137 lab=rsto}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l138 lab=rstx}
C {devices/lab_pin.sym} 1420 1630 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l140 lab=vss}
T {W/L = 1/0.13: rsto driver: 100 fF} 1460 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1600 0 0 {name=MPR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1570 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l142 lab=rstx}
C {devices/lab_pin.sym} 2120 1630 0 0 {name=l143 lab=rsto}
C {devices/lab_pin.sym} 2120 1600 0 0 {name=l144 lab=vdd}
T {W/L = 2/0.13: pull-up of rsto} 2160 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l145 lab=rstob}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l146 lab=rsto}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l148 lab=vss}
T {W/L = 1/0.13: rstob driver: 100 fF} 60 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1800 0 0 {name=MPR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1770 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l150 lab=rsto}
C {devices/lab_pin.sym} 720 1830 0 0 {name=l151 lab=rstob}
C {devices/lab_pin.sym} 720 1800 0 0 {name=l152 lab=vdd}
T {W/L = 2/0.13: pull-up of rstob} 760 1840 0 0 0.2 0.2 {}
