* int2: second integrator of pelsupplymod (hand-written level above the leaf cells).
*
*   x2[n+1] = x2[n] + k2 x1[n],  k2 = Cs2/Ci2 = 2/5 = 0.4,  x2 = outp - outn
*
* Samples x1 (int1's outputs, which hold in ph1) on Cs2's bottom plate in ph1d, top plate at vcmi in
* ph1; in ph2 the bottom plate goes to vcmo (x1's common mode) and the top plate to the virtual ground.
* rst as in int1. OTA2's outn is int2's outp (Ci2 of the P path feeds back from it).
*
* Capacitors are cap_cmim half-units of 0.1375 pF (9.52 um square: 1.5 fF/um2 x 90.6 um2 + 40 aF/um x
* 38 um), so that Cs2 = 2 and Ci2 = 5 half-units give k2 = 0.4 exactly (0.275 pF and 0.69 pF).
* Cw* are estimated wire loads.

.subckt int2 vdd vss inp inn vcmi vcmo ib
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb outp outn

* ---- sampling: x1 lies at 0.2-0.5 V (vcmo 0.35 V +- 0.12 V): long-channel NMOS (DR-3, sw_ron) -----
xsa_p  inp  bp_p ph1d vss swnl2
xsa_n  inn  bp_n ph1d vss swnl2
xsc_p  bp_p vcmo ph2d vss swnl2
xsc_n  bp_n vcmo ph2d vss swnl2

* ---- Cs2 = 2 half-units = 0.275 pF a side ------------------------------------------------------------
xcs_p  ts_p bp_p cap_cmim w=9.52u l=9.52u m=2
xcs_n  ts_n bp_n cap_cmim w=9.52u l=9.52u m=2

* ---- top-plate switches (0.25 V) --------------------------------------------------------------------
xs1_p  ts_p vcmi ph1 vss swn
xs2_p  ts_p vg_p ph2 vss swn
xs1_n  ts_n vcmi ph1 vss swn
xs2_n  ts_n vg_n ph2 vss swn

* ---- Ci2 = 5 half-units = 0.69 pF a side, bottom plate at the OTA output -------------------------------
xci_p  vg_p outp cap_cmim w=9.52u l=9.52u m=5
xci_n  vg_n outn cap_cmim w=9.52u l=9.52u m=5

* ---- reset ------------------------------------------------------------------------------------------------
xr_p   vg_p vcmi rst vss swn
xr_n   vg_n vcmi rst vss swn
xr_o   outp outn rst vss swnl

* ---- OTA2 ---------------------------------------------------------------------------------------------------
xota   vdd vss vg_p vg_n outn outp vcmo ib ph1 ph1b ph2 ph2b rst rstb ota2

* ---- estimated wire loads -----------------------------------------------------------------------------------
cw_bp_p bp_p vss 10f
cw_bp_n bp_n vss 10f
cw_ts_p ts_p vss 5f
cw_ts_n ts_n vss 5f
cw_vg_p vg_p vss 10f
cw_vg_n vg_n vss 10f
cw_o_p  outp vss 30f
cw_o_n  outn vss 30f
.ends int2
