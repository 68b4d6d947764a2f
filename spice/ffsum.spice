* ffsum: passive feed-forward summing network of pelsupplymod, at the comparator's input.
*
*   outp - outn = (Cu u Vref + C1 x1 + C2 x2) / Ctotal,  Cu : C1 : C2 = 1 : 8 : 10
*   (y = u + (2/k1) x1 + (1/(k1 k2)) x2 with k1 = 0.25, k2 = 0.4)
*
* Sampled in ph1d: each far plate sits on its source (u: INP/INN on ein, the test level straight on
* es or crossed on ex; x1 and x2: the integrator outputs, which hold in ph1). On en (= ph2d & ready, so
* only once the comparator has decided) the summing node resets to vcmi and each far plate to its own
* source's common mode: u to VCM, x1 and x2 to vcmo (DR-1), so the node sits at vcmi at every strobe.
* The summing node has no other DC path, and one left above the PMOS comparator's input range (at
* power-up, say) would never let it decide, so en would never come. Two guards: rst holds the node at
* vcmi, and a series pair of switches on ph2d and ph2b resets it in the 2 ns between ph2's and ph2d's
* falling edges whatever the comparator did (by then a working comparator has long decided).
* Errors here reach the output through the noise transfer function (second order), so the switches
* need only settle within a few per cent: small transmission gates and long-channel NMOS serve.
* Unit 25 fF: cap_cmim 4.03 um square (1.5 fF/um2 x 16.2 um2 + 40 aF/um x 16.1 um).
* Cw* are estimated wire loads.

.subckt ffsum inp inn tp tn x1p x1n x2p x2n vcm vcmo vcmi ein einb es esb ex exb
+ ph1d ph1db en enb ph2d ph2b rst vdd vss outp outn

* ---- u path: Cu = 1 unit, far plates fu_p/fu_n ----------------------------------------------------------
xui_p  inp  fu_p ein einb vdd vss swt
xut_p  tp   fu_p es  esb  vdd vss swt
xux_p  tn   fu_p ex  exb  vdd vss swt
xur_p  vcm  fu_p en  enb  vdd vss swt
xui_n  inn  fu_n ein einb vdd vss swt
xut_n  tn   fu_n es  esb  vdd vss swt
xux_n  tp   fu_n ex  exb  vdd vss swt
xur_n  vcm  fu_n en  enb  vdd vss swt
xcu_p  outp fu_p cap_cmim w=4.03u l=4.03u m=1
xcu_n  outn fu_n cap_cmim w=4.03u l=4.03u m=1

* ---- x1 path: C1 = 8 units = 0.2 pF ----------------------------------------------------------------------
x1s_p  x1p  f1_p ph1d vss swnl
x1r_p  f1_p vcmo en   vss swnl
x1s_n  x1n  f1_n ph1d vss swnl
x1r_n  f1_n vcmo en   vss swnl
xc1_p  outp f1_p cap_cmim w=4.03u l=4.03u m=8
xc1_n  outn f1_n cap_cmim w=4.03u l=4.03u m=8

* ---- x2 path: C2 = 10 units = 0.25 pF --------------------------------------------------------------------
x2s_p  x2p  f2_p ph1d vss swnl
x2r_p  f2_p vcmo en   vss swnl
x2s_n  x2n  f2_n ph1d vss swnl
x2r_n  f2_n vcmo en   vss swnl
xc2_p  outp f2_p cap_cmim w=4.03u l=4.03u m=10
xc2_n  outn f2_n cap_cmim w=4.03u l=4.03u m=10

* ---- summing node reset to vcmi (0.25 V: minimum-length NMOS) --------------------------------------------
xsr_p  outp vcmi en vss swn
xsr_n  outn vcmi en vss swn
xsq_p  outp vcmi rst vss swn
xsq_n  outn vcmi rst vss swn
xsg_p  outp gd_p ph2d vss swn
xsh_p  gd_p vcmi ph2b vss swn
xsg_n  outn gd_n ph2d vss swn
xsh_n  gd_n vcmi ph2b vss swn

* ---- estimated wire loads ----------------------------------------------------------------------------------
cw_s_p  outp vss 15f
cw_s_n  outn vss 15f
cw_fu_p fu_p vss 5f
cw_fu_n fu_n vss 5f
cw_f1_p f1_p vss 8f
cw_f1_n f1_n vss 8f
cw_f2_p f2_p vss 8f
cw_f2_n f2_n vss 8f
.ends ffsum
