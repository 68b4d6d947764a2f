sw_ron: every switch cell over its node range, gates driven as in use; Ron x C and int1's path
* Ron is taken with 10 mV across the switch (dc for the plain cells, transient for swboot, whose
* gate is bootstrapped: Ron is read at the end of its second on phase, after a full precharge).
* The cells are the ones the levels above instantiate:
*   swboot  int1 input sampling on Cs1 = 1.1 pF, a over 0.3-0.8 V
*   swt10  int1 test-level sampling on Cs1 = 1.1 pF, node 0.3-0.8 V
*   swn2  int1 top plate to vcmi while sampling, 1.1 pF, node 0.2-0.3 V
*   swnl2  int2 sampling of x1 on Cs2 = 0.275 pF, node 0.2-0.55 V
*   swt  ffsum input on Cu = 25 fF, node 0.3-0.8 V
*   swp4  int1 DAC to VREFP, node 0.75-0.85 V; swn4, int1 DAC to VREFN, node 0.2-0.3 V
*   swn4  int1 top plate to the virtual ground while integrating (0.2-0.3 V)
* and the CMFB switches inside OTA1 and OTA2 (same devices in both), on the CMFB caps Cs (cap_cmim
* 3 x 27 um in OTA1, 124 fF; 5.5 um square in OTA2, 46 fF): a transmission gate to ctrl or v(ib),
* swept over 0.45-0.95 V (both sit near 0.60 V at ss_cold and 0.93 V at ff_cold in ota1_ac and ota2_ac),
* and an NMOS to the output or vcmo (0.2-0.5 V).
* Prints ronc_<cell>_ns (worst Ron x its C), ronc_ns (worst sampling switch), tau_s1_ns (int1's
* sampling path, swboot plus top-plate swn, times Cs1), tau_cm1_ns / tau_cm2_ns (the CMFB cap's
* path, both of its switches in series, times Cs), int_path_kohm (worst DAC switch plus
* top-plate switch), and for swboot: the charge injected onto b at turn-off (qinj_lo/hi_fc at
* 0.425 / 0.675 V), the charge drawn from a each cycle with b settled (qa_lo/hi_fc), the off-state
* feedthrough a -> b at 5.12 MHz onto 1.1 pF (iso_boot_db) and the leakage b takes with a = 0.8 V,
* b = 0.3 V (ileak_boot_pa).

.param tper=195.3n
vvdd vdd 0 {vdd}

* ---- plain cells: each a-node is swept by its own source; vd* holds b 10 mV above a
vgn gon 0 {vdd}
vgp goff 0 0
vn an 0 0.25
vdn bn an 0.01
xn an bn gon 0 swn2
vnl anl 0 0.35
vdnl bnl anl 0.01
xnl anl bnl gon 0 swnl2
vt at 0 0.55
vdt bt at 0.01
xt at bt gon goff vdd 0 swt
vt10 at10 0 0.55
vdt10 bt10 at10 0.01
xt10 at10 bt10 gon goff vdd 0 swt10
vp ap 0 0.8
vdp bp ap 0.01
xp ap bp goff vdd swp4
vn4 an4 0 0.3
vdn4 bn4 an4 0.01
xn4 an4 bn4 gon 0 swn4

* ---- CMFB switches, drawn as kit devices with the OTAs' sizes
* xcbn + xcbp stand for the transmission gates Sb1pn/Sb1pp, Sb1nn/Sb1np (Cs to ctrl in ph1) and
* Sb2pn/Sb2pp, Sb2nn/Sb2np (Cs to v(ib) in ph2) of ota1 and ota2
vcb acb 0 0.7
vdcb bcb acb 0.01
xcbn bcb gon acb 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1    $ as Sb*n: L = 0.5 um for its lower Vth
xcbp bcb goff acb vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  $ as Sb*p
* xca stands for Sa1p/Sa1n (Cs to the outputs in ph1) and Sa2p/Sa2n (Cs to vcmo in ph2)
vca aca 0 0.35
vdca bca aca 0.01
xca bca gon aca 0 sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1     $ as Sa*

* ---- swboot: en / enb complementary, 0.5 ns edges, off first (precharge), then on
ven en 0 pulse(0 {vdd} 97.65n 0.5n 0.5n 97.15n {tper})
venb enb 0 pulse({vdd} 0 97.65n 0.5n 0.5n 97.15n {tper})
va1 a1 0 0.3
vd1 b1 a1 0.01
xb1 vdd 0 a1 b1 en enb swboot
va2 a2 0 0.425
vd2 b2 a2 0.01
xb2 vdd 0 a2 b2 en enb swboot
va3 a3 0 0.55
vd3 b3 a3 0.01
xb3 vdd 0 a3 b3 en enb swboot
va4 a4 0 0.675
vd4 b4 a4 0.01
xb4 vdd 0 a4 b4 en enb swboot
va5 a5 0 0.8
vd5 b5 a5 0.01
xb5 vdd 0 a5 b5 en enb swboot
* injection onto b (Cs1 = 1.1 pF) at the two test levels, and the charge drawn from a each cycle
vq1 aq1 0 0.425
xq1 vdd 0 aq1 bq1 en enb swboot
cq1 bq1 0 1.1p
vq2 aq2 0 0.675
xq2 vdd 0 aq2 bq2 en enb swboot
cq2 bq2 0 1.1p
* swt10 at the two test levels: injection onto b and the charge drawn from a each cycle
vtq1 atq1 0 0.425
xtq1 atq1 btq1 en enb vdd 0 swt10
ctq1 btq1 0 1.1p
vtq2 atq2 0 0.675
xtq2 atq2 btq2 en enb vdd 0 swt10
ctq2 btq2 0 1.1p
* off state: small-signal feedthrough a -> b at 5.12 MHz onto 1.1 pF, with the switch off (en low at the op)
vi ai 0 0.3 ac 1
xi vdd 0 ai bi en enb swboot
ci bi 0 1.1p
* off-state leakage with a = 0.8 V, b = 0.3 V
vla al 0 0.8
vlb bl 0 0.3
xl vdd 0 al bl en enb swboot

.control
* plain cells: one dc sweep each over its node range
dc vn 0.2 0.3 0.005
let r = -0.01 / i(vdn)
let rn2 = vecmax(r)
dc vnl 0.2 0.55 0.005
let r = -0.01 / i(vdnl)
let rnl2 = vecmax(r)
dc vt 0.3 0.8 0.005
let r = -0.01 / i(vdt)
let rt1 = vecmax(r)
dc vp 0.75 0.85 0.005
let r = -0.01 / i(vdp)
let rp4 = vecmax(r)
dc vn4 0.2 0.3 0.005
let r = -0.01 / i(vdn4)
let rn4 = vecmax(r)
dc vcb 0.45 0.95 0.005
let r = -0.01 / i(vdcb)
let rcb = vecmax(r)
dc vca 0.2 0.5 0.005
let r = -0.01 / i(vdca)
let rca = vecmax(r)
dc vt10 0.3 0.8 0.005
let r = -0.01 / i(vdt10)
let rt10 = vecmax(r)
* swboot off (en starts low): feedthrough a -> b at the clock frequency
ac lin 1 5.12meg 5.12meg
let ftdb = vdb(bi)
echo "iso_boot_db = $&ftdb"
* swboot, transient: on phases at 97.65-195 ns and 292.95-390.6 ns
tran 0.1n 490n
let r1 = -0.01 / i(vd1)
let r2 = -0.01 / i(vd2)
let r3 = -0.01 / i(vd3)
let r4 = -0.01 / i(vd4)
let r5 = -0.01 / i(vd5)
meas tran rb1 find r1 at=388n
meas tran rb2 find r2 at=388n
meas tran rb3 find r3 at=388n
meas tran rb4 find r4 at=388n
meas tran rb5 find r5 at=388n
meas tran vgb5 find v(xb5.g) at=388n
meas tran vq1on find v(bq1) at=388n
meas tran vq1off find v(bq1) at=395n
meas tran vq2on find v(bq2) at=388n
meas tran vq2off find v(bq2) at=395n
meas tran qa1 integ i(vq1) from=292.95n to=488.25n
meas tran qa2 integ i(vq2) from=292.95n to=488.25n
meas tran vtq1on find v(btq1) at=388n
meas tran vtq1off find v(btq1) at=395n
meas tran vtq2on find v(btq2) at=388n
meas tran vtq2off find v(btq2) at=395n
meas tran ileak avg i(vlb) from=200n to=290n
* max(x, y) = (x + y + abs(x - y)) / 2
let rbw = (rb1 + rb2 + abs(rb1 - rb2)) / 2
let rbw = (rbw + rb3 + abs(rbw - rb3)) / 2
let rbw = (rbw + rb4 + abs(rbw - rb4)) / 2
let rbw = (rbw + rb5 + abs(rbw - rb5)) / 2
* figures
let ronc_boot_ns = rbw * 1.1p * 1e9
let ronc_n_ns = dc1.rn2 * 1.1p * 1e9
let ronc_nl_ns = dc2.rnl2 * 0.275p * 1e9
let ronc_t_ns = dc3.rt1 * 25f * 1e9
let ronc_p_ns = dc4.rp4 * 1.1p * 1e9
let ronc_t10_ns = dc8.rt10 * 1.1p * 1e9
let rcm = (dc6.rcb + dc7.rca + abs(dc6.rcb - dc7.rca)) / 2
let ronc_cm1_ns = rcm * 123f * 1e9
let ronc_cm2_ns = rcm * 46f * 1e9
let tau_cm1_ns = (dc6.rcb + dc7.rca) * 123f * 1e9
let tau_cm2_ns = (dc6.rcb + dc7.rca) * 46f * 1e9
let x = (ronc_boot_ns + ronc_n_ns + abs(ronc_boot_ns - ronc_n_ns)) / 2
let y = (ronc_nl_ns + ronc_t_ns + abs(ronc_nl_ns - ronc_t_ns)) / 2
let x = (x + y + abs(x - y)) / 2
let x = (x + ronc_t10_ns + abs(x - ronc_t10_ns)) / 2
let y = (ronc_cm1_ns + ronc_cm2_ns + abs(ronc_cm1_ns - ronc_cm2_ns)) / 2
let ronc_ns = (x + y + abs(x - y)) / 2
let tau_s1_ns = (rbw + dc1.rn2) * 1.1p * 1e9
let pathp = dc4.rp4 + dc5.rn4
let pathn = dc5.rn4 + dc5.rn4
let int_path_kohm = (pathp + pathn + abs(pathp - pathn)) / 2 / 1000
let ron_boot_kohm = rbw / 1000
let ron_n_kohm = dc1.rn2 / 1000
let ron_nl_kohm = dc2.rnl2 / 1000
let ron_t_kohm = dc3.rt1 / 1000
let ron_t10_kohm = dc8.rt10 / 1000
let ron_p_kohm = dc4.rp4 / 1000
let ron_n4_kohm = dc5.rn4 / 1000
let ron_cmtg_kohm = dc6.rcb / 1000
let ron_cmn_kohm = dc7.rca / 1000
let vgs_boot_v = vgb5 - 0.8
let qinj_lo_fc = (vq1off - vq1on) * 1.1p * 1e15
let qinj_hi_fc = (vq2off - vq2on) * 1.1p * 1e15
let qa_lo_fc = -qa1 * 1e15
let qa_hi_fc = -qa2 * 1e15
let qinj_t10_lo_fc = (vtq1off - vtq1on) * 1.1p * 1e15
let qinj_t10_hi_fc = (vtq2off - vtq2on) * 1.1p * 1e15
let ileak_boot_pa = abs(ileak) * 1e12
echo "ronc_boot_ns = $&ronc_boot_ns"
echo "ronc_n_ns = $&ronc_n_ns"
echo "ronc_nl_ns = $&ronc_nl_ns"
echo "ronc_t_ns = $&ronc_t_ns"
echo "ronc_p_ns = $&ronc_p_ns"
echo "ronc_t10_ns = $&ronc_t10_ns"
echo "ronc_cm1_ns = $&ronc_cm1_ns"
echo "ronc_cm2_ns = $&ronc_cm2_ns"
echo "ronc_ns = $&ronc_ns"
echo "tau_cm1_ns = $&tau_cm1_ns"
echo "tau_cm2_ns = $&tau_cm2_ns"
echo "tau_s1_ns = $&tau_s1_ns"
echo "int_path_kohm = $&int_path_kohm"
echo "ron_boot_kohm = $&ron_boot_kohm"
echo "ron_n_kohm = $&ron_n_kohm"
echo "ron_nl_kohm = $&ron_nl_kohm"
echo "ron_t_kohm = $&ron_t_kohm"
echo "ron_t10_kohm = $&ron_t10_kohm"
echo "ron_p_kohm = $&ron_p_kohm"
echo "ron_n4_kohm = $&ron_n4_kohm"
echo "ron_cmtg_kohm = $&ron_cmtg_kohm"
echo "ron_cmn_kohm = $&ron_cmn_kohm"
echo "vgs_boot_v = $&vgs_boot_v"
echo "qinj_lo_fc = $&qinj_lo_fc"
echo "qinj_hi_fc = $&qinj_hi_fc"
echo "qa_lo_fc = $&qa_lo_fc"
echo "qa_hi_fc = $&qa_hi_fc"
echo "qinj_t10_lo_fc = $&qinj_t10_lo_fc"
echo "qinj_t10_hi_fc = $&qinj_t10_hi_fc"
echo "ileak_boot_pa = $&ileak_boot_pa"
.endc
.end
