* int1: first integrator of pelsupplymod (hand-written level above the leaf cells).
*
*   x1[n+1] = x1[n] + k1 (u[n] - v[n]),  k1 = Cs1/Ci1 = 4/16 = 0.25,  x1 = outp - outn
*
* Fully differential, bottom-plate sampling. ph1: Cs1's top plate at vcmi (ph1), its bottom plate on
* the selected input (ph1d: INP/INN on ein, the test level straight on es or crossed on ex). ph2: top
* plate on the virtual ground (ph2), bottom plate on VREFP or VREFN once the comparator has decided
* (da = ph2d & ready & v, db = ph2d & ready & vb, from dacgate). rst holds both virtual grounds at vcmi
* and shorts the OTA outputs together, so Ci1 holds no differential charge when rst falls.
* OTA1: its outp - outn = A (vg_p - vg_n). Ci1 of the P path feeds back from OTA1's outn, which is
* therefore int1's outp (x1 rises with u - v).
*
* Capacitors are cap_cmim units of 0.275 pF (13.49 um square: 1.5 fF/um2 x 182 um2 + 40 aF/um x 54 um);
* MINUS (the Metal5 bottom plate, the larger parasitic) always faces the low-impedance node.
* int1 is drawn (layout/int1.tcl): its extraction is simulated, so this netlist carries no wire loads.

.subckt int1 vdd vss inp inn tp tn vrefp vrefn vcmi vcmo ib
+ ein einb es esb ex exb da dab db dbb
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb outp outn

* ---- sampling switches onto the bottom plates (0.3-0.8 V nodes, DR-3) --------------------------
* The input is bootstrapped. The test levels are fixed taps that need 0.03 FS, not 0.1 % settling, so
* they take long-channel transmission gates, which idle in normal mode at 2 devices instead of 10.
* P side: INP (normal), tp (TSEL = 0: straight), tn (TSEL = 1: crossed)
xin_p  vdd vss inp bp_p ein einb swboot
xtp_p  tp  bp_p es  esb  vdd vss swt10
xtn_p  tn  bp_p ex  exb  vdd vss swt10
* N side: INN (normal), tn (straight), tp (crossed)
xin_n  vdd vss inn bp_n ein einb swboot
xtn_n  tn  bp_n es  esb  vdd vss swt10
xtp_n  tp  bp_n ex  exb  vdd vss swt10

* ---- DAC on the bottom plates: v = +1 (da) takes VREFP to P and VREFN to N ----------------------
* swp4 and swn4, with the top-plate swn4, keep the integration path under 3 kohm at ss_cold
* (DR-4: 1.83 kohm in the switch bench sw_ron, which measures these cells).
xrp_p  vrefp bp_p dab vdd swp4
xrn_p  vrefn bp_p db  vss swn4
xrn_n  vrefn bp_n da  vss swn4
xrp_n  vrefp bp_n dbb vdd swp4

* ---- sampling capacitors Cs1 = 4 units = 1.1 pF a side (kT/C at 110 C is half the noise budget) -----
xcs_p  ts_p bp_p cap_cmim w=13.49u l=13.49u m=4
xcs_n  ts_n bp_n cap_cmim w=13.49u l=13.49u m=4

* ---- top-plate switches: vcmi in ph1 (swn2: with swboot, tau 2.5 ns at ss_cold), virtual ground in ph2
* (swn4: the integration path), both at 0.25 V: minimum-length NMOS -------------------------------------
xs1_p  ts_p vcmi ph1 vss swn2
xs2_p  ts_p vg_p ph2 vss swn4
xs1_n  ts_n vcmi ph1 vss swn2
xs2_n  ts_n vg_n ph2 vss swn4

* ---- integrating capacitors Ci1 = 16 units = 4.4 pF a side, bottom plate at the OTA output -----------
xci_p  vg_p outp cap_cmim w=13.49u l=13.49u m=16
xci_n  vg_n outn cap_cmim w=13.49u l=13.49u m=16

* ---- reset (DR-10): virtual grounds to vcmi, outputs shorted (no differential charge on Ci1) -------
xr_p   vg_p vcmi rst vss swn
xr_n   vg_n vcmi rst vss swn
xr_o   outp outn rst vss swnl2

* ---- OTA1 --------------------------------------------------------------------------------------------
xota   vdd vss vg_p vg_n outn outp vcmo ib ph1 ph1b ph2 ph2b rst rstb ota1

.ends int1
