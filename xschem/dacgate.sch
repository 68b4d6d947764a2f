v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=ph2d}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=ready}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=q}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=qb}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=en}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=enb}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=da}
C {devices/opin.sym} -400 -220 0 0 {name=p10 lab=dab}
C {devices/opin.sym} -400 -200 0 0 {name=p11 lab=db}
C {devices/opin.sym} -400 -180 0 0 {name=p12 lab=dbb}
T {dacgate: en = ph2d AND ready; da = en AND q; db = en AND qb; with complements.} -400 -700 0 0 0.3 0.3 {}
T {Loads: about 50 fF on en/enb, 100 fF on da, dab, db, dbb (the DAC switches).} -400 -670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNG0A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=enx}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ph2d}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=n_g0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W/L = 0.5/0.13: en = ph2d AND ready (inverted)} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNG0B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 lab=n_g0}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=ready}
C {devices/lab_pin.sym} 720 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 lab=vss}
T {W/L = 0.5/0.13: stack of enx} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPG0A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 lab=ph2d}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l11 lab=enx}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l12 lab=vdd}
T {W/L = 0.5/0.13: pull-up of enx} 1460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPG0B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l14 lab=ready}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l15 lab=enx}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l16 lab=vdd}
T {W/L = 0.5/0.13: as G0A} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNE0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=en}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=enx}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
T {W/L = 0.6/0.13: en driver: 50 fF} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MPE0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 680 200 0 0 {name=l22 lab=enx}
C {devices/lab_pin.sym} 720 230 0 0 {name=l23 lab=en}
C {devices/lab_pin.sym} 720 200 0 0 {name=l24 lab=vdd}
T {W/L = 1.2/0.13: pull-up of en} 760 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MNE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l25 lab=enb}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l26 lab=en}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l28 lab=vss}
T {W/L = 0.6/0.13: enb driver: 50 fF} 1460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MPE1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l30 lab=en}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l31 lab=enb}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l32 lab=vdd}
T {W/L = 1.2/0.13: pull-up of enb} 2160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNGAA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 lab=dax}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=en}
C {devices/lab_pin.sym} 20 430 0 0 {name=l35 lab=n_ga}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 lab=vss}
T {W/L = 0.5/0.13: da = en AND q (inverted)} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MNGAB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=l37 lab=n_ga}
C {devices/lab_pin.sym} 680 400 0 0 {name=l38 lab=q}
C {devices/lab_pin.sym} 720 430 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 720 400 0 0 {name=l40 lab=vss}
T {W/L = 0.5/0.13: stack of dax} 760 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MPGAA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l42 lab=en}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l43 lab=dax}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l44 lab=vdd}
T {W/L = 0.5/0.13: pull-up of dax} 1460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MPGAB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l46 lab=q}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l47 lab=dax}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l48 lab=vdd}
T {W/L = 0.5/0.13: as GAA} 2160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=da}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=dax}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
T {W/L = 1/0.13: da driver: 100 fF} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=MPA0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 680 600 0 0 {name=l54 lab=dax}
C {devices/lab_pin.sym} 720 630 0 0 {name=l55 lab=da}
C {devices/lab_pin.sym} 720 600 0 0 {name=l56 lab=vdd}
T {W/L = 2/0.13: pull-up of da} 760 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l57 lab=dab}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l58 lab=da}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l60 lab=vss}
T {W/L = 1/0.13: dab driver: 100 fF} 1460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MPA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l62 lab=da}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l63 lab=dab}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l64 lab=vdd}
T {W/L = 2/0.13: pull-up of dab} 2160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNGBA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l65 lab=dbx}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 lab=en}
C {devices/lab_pin.sym} 20 830 0 0 {name=l67 lab=n_gb}
C {devices/lab_pin.sym} 20 800 0 0 {name=l68 lab=vss}
T {W/L = 0.5/0.13: db = en AND qb (inverted)} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MNGBB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 0 {name=l69 lab=n_gb}
C {devices/lab_pin.sym} 680 800 0 0 {name=l70 lab=qb}
C {devices/lab_pin.sym} 720 830 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 720 800 0 0 {name=l72 lab=vss}
T {W/L = 0.5/0.13: stack of dbx} 760 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MPGBA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l74 lab=en}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l75 lab=dbx}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l76 lab=vdd}
T {W/L = 0.5/0.13: pull-up of dbx} 1460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MPGBB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l78 lab=qb}
C {devices/lab_pin.sym} 2120 830 0 0 {name=l79 lab=dbx}
C {devices/lab_pin.sym} 2120 800 0 0 {name=l80 lab=vdd}
T {W/L = 0.5/0.13: as GBA} 2160 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l81 lab=db}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l82 lab=dbx}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l84 lab=vss}
T {W/L = 1/0.13: db driver: 100 fF} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=MPB0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l86 lab=dbx}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l87 lab=db}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l88 lab=vdd}
T {W/L = 2/0.13: pull-up of db} 760 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MNB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l89 lab=dbb}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l90 lab=db}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l92 lab=vss}
T {W/L = 1/0.13: dbb driver: 100 fF} 1460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=MPB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 970 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l94 lab=db}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l95 lab=dbb}
C {devices/lab_pin.sym} 2120 1000 0 0 {name=l96 lab=vdd}
T {W/L = 2/0.13: pull-up of dbb} 2160 1040 0 0 0.2 0.2 {}
