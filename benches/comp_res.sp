comp_res: comparator resolve time at +-1 mV, driven through the summing network
* The comparator sits at its working point: its inputs are ffsum's summing nodes (Cu, C1, C2 and their
* switch cells, reset to vcmi on en), its outputs drive dacgate and the DOUT pin load. The summing node is
* moved by x2 (the far plates of C2): at the first strobe x2 sits 10 ax2 below vcmo, which sets the latch
* to q = 0 (this strobe primes the latch and is not timed: tmd = 0); then x2 alternates by +-ax2/2 around
* vcmo each cycle (changed while the node is reset), so that the comparator sees +1 mV at one strobe and
* -1 mV at the next (vid_mv prints the differential input at each strobe). u sits at VCM, x1 at vcmo. Phases from bench sources with 1 ns
* edges through 50 ohm: ph1 group high for 97.7 ns, the comparator's clk = ph1b (strobe at ph1's fall),
* en (= ph2d & ready in the modulator) from 25 ns after the strobe to the end of ph2d, so that a decision
* as slow as the row's 20 ns is still timed before the summing node resets. en is high from the start, so
* the summing node and the far plates begin at their reset levels. The comparator is held in reset until
* the first strobe (297.7 ns); its latch starts at q = 0 by .ic, because the operating point of the
* symmetric latch is otherwise its metastable midpoint. The post script prints t_ns (the later resolve time over the strobes, from clk rising through
* vdd/2 to q crossing vdd/2 the right way) and qqb_ns (time with q = qb in stretches over 1 ns).
.include $ROOT/spice/ffsum.spice
.param ax2 = 2.073m tper = 195.3125n s0 = 297.7n
vsup  vsup 0 {vdd}
rsup  vsup nvdd 1
cdec  nvdd 0 100p
* levels: VCM, vcmi, vcmo (bench sources, 50 ohm); test levels idle (test mode off)
vcms  ncms 0 0.55
rcm   ncms nvcm 50
vcis  ncis 0 0.25
rci   ncis nvcmi 50
vcos  ncos 0 0.35
rco   ncos nvcmo 50
vtp   ntp 0 0.675
vtn   ntn 0 0.425
* u at VCM through 1 kohm a side; x1 at vcmo; x2 = vcmo +- ax2/2, sign alternating each cycle
vinp  ninps 0 0.55
rinp  ninps ninp 1k
vinn  ninns 0 0.55
rinn  ninns ninn 1k
vx1p  nx1p 0 0.35
vx1n  nx1n 0 0.35
vx2p  nx2p 0 pwl(0 {0.35 - 5*ax2} {s0+50n} {0.35 - 5*ax2} {s0+51n} {0.35 + ax2/2}
+ {s0+tper+50n} {0.35 + ax2/2} {s0+tper+51n} {0.35 - ax2/2} {s0+2*tper+50n} {0.35 - ax2/2} {s0+2*tper+51n} {0.35 + ax2/2}
+ {s0+3*tper+50n} {0.35 + ax2/2} {s0+3*tper+51n} {0.35 - ax2/2} {s0+4*tper+50n} {0.35 - ax2/2} {s0+4*tper+51n} {0.35 + ax2/2})
vx2n  nx2n 0 pwl(0 {0.35 + 5*ax2} {s0+50n} {0.35 + 5*ax2} {s0+51n} {0.35 - ax2/2}
+ {s0+tper+50n} {0.35 - ax2/2} {s0+tper+51n} {0.35 + ax2/2} {s0+2*tper+50n} {0.35 + ax2/2} {s0+2*tper+51n} {0.35 - ax2/2}
+ {s0+3*tper+50n} {0.35 - ax2/2} {s0+3*tper+51n} {0.35 + ax2/2} {s0+4*tper+50n} {0.35 + ax2/2} {s0+4*tper+51n} {0.35 - ax2/2})
vtmd  ntmd 0 pwl(0 0 {s0+50n} 0 {s0+51n} 1)
* phases: ph1/ph1d high from 200 ns + k tper for 97.7 / 99.7 ns; clk = ph1b; en from 25 ns after the strobe
* (high until 195 ns, before the first sampling phase); ph2d rises 2 ns after ph2b falls, as in clkgen
vph1d  nph1ds 0 pulse(0 {vdd} 200n 1n 1n 98.7n {tper})
rph1d  nph1ds nph1d 50
vph1db nph1dbs 0 pulse({vdd} 0 200n 1n 1n 98.7n {tper})
rph1db nph1dbs nph1db 50
vein   neins 0 pulse(0 {vdd} 200n 1n 1n 98.7n {tper})
rein   neins nein 50
veinb  neinbs 0 pulse({vdd} 0 200n 1n 1n 98.7n {tper})
reinb  neinbs neinb 50
ves    nes 0 0
vesb   nesb 0 {vdd}
vex    nex 0 0
vexb   nexb 0 {vdd}
vclk   nclks 0 pulse(0 {vdd} 297.7n 1n 1n 96.7n {tper})
rclk   nclks nclk 50
ven    nens 0 pulse({vdd} 0 195n 1n 1n {s0-171n} {tper})
ren    nens nen 50
venb   nenbs 0 pulse(0 {vdd} 195n 1n 1n {s0-171n} {tper})
renb   nenbs nenb 50
vph2d  nph2ds 0 pulse(0 {vdd} 105n 1n 1n 89n {tper})
rph2d  nph2ds nph2d 50
vph2b  nph2bs 0 pulse({vdd} 0 103n 1n 1n 89n {tper})
rph2b  nph2bs nph2b 50

xsum  ninp ninn ntp ntn nx1p nx1n nx2p nx2n nvcm nvcmo nvcmi nein neinb nes nesb nex nexb
+     nph1d nph1db nen nenb nph2d nph2b 0 nvdd 0 nsp nsn ffsum
xcmp  nvdd 0 nsp nsn nclk nq nqb nready ndout comp
* next stage: dacgate on q, qb and ready, DOUT's pin load. dacgate's DAC outputs carry 100 fF, above
* what they drive in the modulator: the drawn int1's DAC switch gates (8-16 fF) with their extracted
* wiring (39 fF each) and the top level's 30 fF.
xdac  nvdd 0 nph2d nready nq nqb nen2 nenb2 nda ndab ndb ndbb dacgate
cl1   nen2 0 50f
cl2   nenb2 0 50f
cl3   nda 0 100f
cl4   ndab 0 100f
cl5   ndb 0 100f
cl6   ndbb 0 100f
cdout ndout 0 10f
.ic v(nq)=0 v(nqb)={vdd}

.control
save v(nclk) v(nq) v(nqb) v(nsp) v(nsn) v(ntmd)
tran 0.2n 1.4u
let vid = v(nsp) - v(nsn)
let vidmv = vid * 1e3
let clk = v(nclk)
let q = v(nq)
let qb = v(nqb)
let tmd = v(ntmd)
write comp_res.raw clk q qb vid tmd
meas tran vid_mv1 FIND vidmv AT=492.8n
meas tran vid_mv2 FIND vidmv AT=688.1n
meas tran vid_mv3 FIND vidmv AT=883.4n
meas tran vid_mv4 FIND vidmv AT=1078.8n
meas tran vid_mv5 FIND vidmv AT=1274.1n
.endc
.end
