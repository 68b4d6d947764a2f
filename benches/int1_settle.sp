int1_settle: first integrator, 0.4 V differential output step
* int1 on transistors (its switch cells, OTA1 and cap array), loaded by its next stage (int2, and a copy
* of ffsum's x1 branch: the same switch cells and 8 caps a side), driven by phases with 1 ns edges
* through 50 ohm. For steps 0-2 the references are set to 0.95 V and 0.15 V, so that one charge transfer
* makes a 0.4 V differential step (x1: 0 -> -0.2 -> +0.2 -> -0.2 V) with every node inside 0.15-0.95 V.
* Step 0 (from 405 ns) only sets x1 to -0.2 V. Step 1 (ph2 opens at 1112 ns): the DAC closes 3 ns
* after the phase opens. Step 2 (ph2 opens at 1819 ns): the DAC closes 23 ns late (DR-5: the worst
* decision plus latch). Each integration phase is held for 600 ns, so the final value is read at
* 480-560 ns. The post script prints err_pct (90 ns after the phase opens, step 1), err75_pct (75 ns
* after the DAC closes), and the same for the late step (err_late_pct, err75_late_pct).
* Steps 3 and 4 run at the modulator's references (0.8 V and 0.3 V), after a 100 ns transfer at 2526 ns
* that sets x1 to +0.11 V, so that step 3 (ph2 opens at 2733 ns), the largest transfer of the loop
* (u = -0.8 with v = +1, -0.225 V), swings x1 about zero. Step 4 (ph2 opens at 3440 ns) is a small one,
* u = -0.84 with v = -1 (+20 mV). Both close the DAC 3 ns after the phase opens. For them the post script prints the same
* errors (err_large_pct, err75_large_pct, err_small_pct, err75_small_pct) and the time constant and
* slew rate that the model takes (tau_large_ns, tau_small_ns, slew_large_v_us, slew_small_v_us).
* The run starts in reset with the input switches off (ein low for 2 ns), so that every bootstrap
* capacitor is precharged at the operating point: an input switch that starts on leaves its gate
* floating, and the operating point then converged only through ngspice's transient fallback.
* The run takes 17-21 s of CPU (signoff sim at tt and ss_cold, schematic), against 12 s with steps 0-2 alone.
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice

vsup  vsup 0 {vdd}
rsup  vsup nvdd 1
cdec  nvdd 0 100p
* references, common modes and bias from bench sources (50 ohm; the OTAs' ib pins sink 10 uA each into a
* bench current source with 10 Mohm beside it, as the bias cell's cascoded sinks do)
vrp   nrps 0 pwl(0 0.95 2632n 0.95 2642n 0.8)
rrp   nrps nrefp 50
vrn   nrns 0 pwl(0 0.15 2632n 0.15 2642n 0.3)
rrn   nrns nrefn 50
vci   ncis 0 0.25
rci   ncis nvcmi 50
vco   ncos 0 0.35
rco   ncos nvcmo 50
iib1  nib1 0 10u
rib1  nib1 0 10meg
iib2  nib2 0 10u
rib2  nib2 0 10meg
* input through 1 kohm a side: 0.55/0.55 V for step 0, 0.95/0.15 V for step 1, 0.15/0.95 V for step 2,
* 0.77/0.33 V for the short transfer that sets x1 to +0.11 V, then at the modulator's references
* u = -0.8 (0.35/0.75 V) for step 3 and u = -0.84 (0.34/0.76 V) for step 4
vinp  ninps 0 pwl(0 0.55 700n 0.55 710n 0.95 1400n 0.95 1410n 0.15 2425n 0.15 2435n 0.77 2632n 0.77 2642n 0.35 2900n 0.35 2910n 0.34)
vinn  ninns 0 pwl(0 0.55 700n 0.55 710n 0.15 1400n 0.15 1410n 0.95 2425n 0.95 2435n 0.33 2632n 0.33 2642n 0.75 2900n 0.75 2910n 0.76)
rinp  ninps ninp 1k
rinn  ninns ninn 1k
* phases (ph1 group, ph2 group, DAC gating as dacgate gives it, mode enables, reset), 1 ns edges, 50 ohm
vph1 nph1s 0 pwl(0 {vdd} 400n {vdd} 401n 0 1010n 0 1011n {vdd} 1107n {vdd} 1108n 0 1717n 0 1718n {vdd} 1814n {vdd} 1815n 0 2424n 0 2425n {vdd} 2521n {vdd} 2522n 0 2631n 0 2632n {vdd} 2728n {vdd} 2729n 0 3338n 0 3339n {vdd} 3435n {vdd} 3436n 0)
rph1 nph1s nph1 50
vph1b nph1bs 0 pwl(0 0 400n 0 401n {vdd} 1010n {vdd} 1011n 0 1107n 0 1108n {vdd} 1717n {vdd} 1718n 0 1814n 0 1815n {vdd} 2424n {vdd} 2425n 0 2521n 0 2522n {vdd} 2631n {vdd} 2632n 0 2728n 0 2729n {vdd} 3338n {vdd} 3339n 0 3435n 0 3436n {vdd})
rph1b nph1bs nph1b 50
vph1d nph1ds 0 pwl(0 {vdd} 402n {vdd} 403n 0 1010n 0 1011n {vdd} 1109n {vdd} 1110n 0 1717n 0 1718n {vdd} 1816n {vdd} 1817n 0 2424n 0 2425n {vdd} 2523n {vdd} 2524n 0 2631n 0 2632n {vdd} 2730n {vdd} 2731n 0 3338n 0 3339n {vdd} 3437n {vdd} 3438n 0)
rph1d nph1ds nph1d 50
vph1db nph1dbs 0 pwl(0 0 402n 0 403n {vdd} 1010n {vdd} 1011n 0 1109n 0 1110n {vdd} 1717n {vdd} 1718n 0 1816n 0 1817n {vdd} 2424n {vdd} 2425n 0 2523n 0 2524n {vdd} 2631n {vdd} 2632n 0 2730n 0 2731n {vdd} 3338n {vdd} 3339n 0 3437n 0 3438n {vdd})
rph1db nph1dbs nph1db 50
vph2 nph2s 0 pwl(0 0 405n 0 406n {vdd} 1005n {vdd} 1006n 0 1112n 0 1113n {vdd} 1712n {vdd} 1713n 0 1819n 0 1820n {vdd} 2419n {vdd} 2420n 0 2526n 0 2527n {vdd} 2626n {vdd} 2627n 0 2733n 0 2734n {vdd} 3333n {vdd} 3334n 0 3440n 0 3441n {vdd} 4040n {vdd} 4041n 0)
rph2 nph2s nph2 50
vph2b nph2bs 0 pwl(0 {vdd} 405n {vdd} 406n 0 1005n 0 1006n {vdd} 1112n {vdd} 1113n 0 1712n 0 1713n {vdd} 1819n {vdd} 1820n 0 2419n 0 2420n {vdd} 2526n {vdd} 2527n 0 2626n 0 2627n {vdd} 2733n {vdd} 2734n 0 3333n 0 3334n {vdd} 3440n {vdd} 3441n 0 4040n 0 4041n {vdd})
rph2b nph2bs nph2b 50
vph2d nph2ds 0 pwl(0 0 405n 0 406n {vdd} 1007n {vdd} 1008n 0 1112n 0 1113n {vdd} 1714n {vdd} 1715n 0 1819n 0 1820n {vdd} 2421n {vdd} 2422n 0 2526n 0 2527n {vdd} 2628n {vdd} 2629n 0 2733n 0 2734n {vdd} 3335n {vdd} 3336n 0 3440n 0 3441n {vdd} 4042n {vdd} 4043n 0)
rph2d nph2ds nph2d 50
vph2db nph2dbs 0 pwl(0 {vdd} 405n {vdd} 406n 0 1007n 0 1008n {vdd} 1112n {vdd} 1113n 0 1714n 0 1715n {vdd} 1819n {vdd} 1820n 0 2421n 0 2422n {vdd} 2526n {vdd} 2527n 0 2628n 0 2629n {vdd} 2733n {vdd} 2734n 0 3335n 0 3336n {vdd} 3440n {vdd} 3441n 0 4042n 0 4043n {vdd})
rph2db nph2dbs nph2db 50
vda ndas 0 pwl(0 0 408n 0 409n {vdd} 1007n {vdd} 1008n 0 1842n 0 1843n {vdd} 2421n {vdd} 2422n 0 2736n 0 2737n {vdd} 3335n {vdd} 3336n 0)
rda ndas nda 50
vdab ndabs 0 pwl(0 {vdd} 408n {vdd} 409n 0 1007n 0 1008n {vdd} 1842n {vdd} 1843n 0 2421n 0 2422n {vdd} 2736n {vdd} 2737n 0 3335n 0 3336n {vdd})
rdab ndabs ndab 50
vdb ndbs 0 pwl(0 0 1115n 0 1116n {vdd} 1714n {vdd} 1715n 0 2529n 0 2530n {vdd} 2628n {vdd} 2629n 0 3443n 0 3444n {vdd} 4042n {vdd} 4043n 0)
rdb ndbs ndb 50
vdbb ndbbs 0 pwl(0 {vdd} 1115n {vdd} 1116n 0 1714n 0 1715n {vdd} 2529n {vdd} 2530n 0 2628n 0 2629n {vdd} 3443n {vdd} 3444n 0 4042n 0 4043n {vdd})
rdbb ndbbs ndbb 50
vein neins 0 pwl(0 0 2n 0 3n {vdd} 402n {vdd} 403n 0 1010n 0 1011n {vdd} 1109n {vdd} 1110n 0 1717n 0 1718n {vdd} 1816n {vdd} 1817n 0 2424n 0 2425n {vdd} 2523n {vdd} 2524n 0 2631n 0 2632n {vdd} 2730n {vdd} 2731n 0 3338n 0 3339n {vdd} 3437n {vdd} 3438n 0)
rein neins nein 50
veinb neinbs 0 pwl(0 {vdd} 2n {vdd} 3n 0 402n 0 403n {vdd} 1010n {vdd} 1011n 0 1109n 0 1110n {vdd} 1717n {vdd} 1718n 0 1816n 0 1817n {vdd} 2424n {vdd} 2425n 0 2523n 0 2524n {vdd} 2631n {vdd} 2632n 0 2730n 0 2731n {vdd} 3338n {vdd} 3339n 0 3437n 0 3438n {vdd})
reinb neinbs neinb 50
vrst nrsts 0 pwl(0 {vdd} 300n {vdd} 301n 0)
rrst nrsts nrst 50
vrstb nrstbs 0 pwl(0 0 300n 0 301n {vdd})
rrstb nrstbs nrstb 50
* test mode off: es = ex = 0
ves   nes 0 0
vesb  nesb 0 {vdd}
vex   nex 0 0
vexb  nexb 0 {vdd}
* taps of tdiv stand still in this bench (test mode off): bench sources at their levels
vtp   ntp 0 0.675
vtn   ntn 0 0.425

xdut nvdd 0 ninp ninn ntp ntn nrefp nrefn nvcmi nvcmo nib1 nein neinb nes nesb nex nexb nda ndab ndb ndbb
+    nph1 nph1b nph1d nph1db nph2 nph2b nph2d nph2db nrst nrstb nx1p nx1n int1
* next stage: int2, and a copy of ffsum's x1 branch (same cells, 8 units of 25 fF a side)
xnext nvdd 0 nx1p nx1n nvcmi nvcmo nib2 nph1 nph1b nph1d nph1db nph2 nph2b nph2d nph2db nrst nrstb nx2p nx2n int2
xf1s_p nx1p nf1p nph1d 0 swnl
xf1r_p nf1p nvcmo nph2d 0 swnl
xf1s_n nx1n nf1n nph1d 0 swnl
xf1r_n nf1n nvcmo nph2d 0 swnl
xc1_p  nsp nf1p cap_cmim w=4.03u l=4.03u m=8
xc1_n  nsn nf1n cap_cmim w=4.03u l=4.03u m=8
xcr_p  nsp nvcmi nph2d 0 swn
xcr_n  nsn nvcmi nph2d 0 swn
* ffsum's reset switches: they also give the copy's summing node a DC path at the operating point
xcq_p  nsp nvcmi nrst 0 swn
xcq_n  nsn nvcmi nrst 0 swn

.control
save v(nx1p) v(nx1n) v(nph2) v(nda) v(ndb) v(nvdd)
tran 0.5n 4.07u
rusage time
let x1 = v(nx1p) - v(nx1n)
let ph2 = v(nph2)
let dac = v(nda) + v(ndb)
let vdd = v(nvdd)
write int1_settle.raw x1 ph2 dac vdd
.endc
.end
