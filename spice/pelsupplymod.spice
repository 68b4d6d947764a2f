* pelsupplymod: top level. A 1.2 V second-order 1-bit switched-capacitor delta-sigma modulator,
* feed-forward MOD2 with extra input feed-in (STF = 1, NTF = (1 - z^-1)^2), fs = 5.12 MHz.
*
* Pins: VDD VSS, INP INN (VCM +- u Vref/2), VREFP VREFN (0.8 V / 0.3 V), VCM (0.55 V), IBIAS (10 uA
* into the pin), CLK (5.12 MHz), RST (high: integrators and CMFB held in reset), TEST and TSEL (test
* mode: TSEL = 0 gives +0.5 FS, TSEL = 1 gives -0.5 FS from tdiv), DOUT (the bitstream, valid <= 20 ns
* after CLK falls, held through the cycle).
* Needs int1.spice, int2.spice and ffsum.spice, and the leaf cells.
* Cw* are estimated wire loads on the long nets (phases and references run across the block).

.subckt pelsupplymod VDD VSS INP INN VREFP VREFN VCM IBIAS CLK RST TEST TSEL DOUT

* ---- clock, mode decoding, bias and test levels ----------------------------------------------------------
xclk   VDD VSS CLK ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db clkgen
xsel   VDD VSS ph1d RST TEST TSEL ein einb es esb ex exb rst rstb selgate
xbias  VDD VSS IBIAS VCM ib1 ib2 vcmi vcmo bias
xtdiv  VREFP VREFN tp tn VSS tdiv

* ---- loop filter -----------------------------------------------------------------------------------------------
xint1  VDD VSS INP INN tp tn VREFP VREFN vcmi vcmo ib1 ein einb es esb ex exb da dab db dbb
+      ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb x1p x1n int1
xint2  VDD VSS x1p x1n vcmi vcmo ib2 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb x2p x2n int2
xffs   INP INN tp tn x1p x1n x2p x2n VCM vcmo vcmi ein einb es esb ex exb ph1d ph1db en enb ph2d ph2b rst
+      VDD VSS sp sn ffsum

* ---- quantizer and DAC gating ------------------------------------------------------------------------------------
xcmp   VDD VSS sp sn ph1b q qb ready DOUT comp
xdac   VDD VSS ph2d ready q qb en enb da dab db dbb dacgate

* ---- estimated wire loads on the long nets ---------------------------------------------------------------------
cw_ph1  ph1  VSS 40f
cw_ph1b ph1b VSS 20f
cw_ph1d ph1d VSS 40f
cw_ph2  ph2  VSS 40f
cw_ph2d ph2d VSS 20f
cw_en   en   VSS 30f
cw_da   da   VSS 30f
cw_dab  dab  VSS 30f
cw_db   db   VSS 30f
cw_dbb  dbb  VSS 30f
cw_vcmi vcmi VSS 40f
cw_vcmo vcmo VSS 40f
cw_x1p  x1p  VSS 30f
cw_x1n  x1n  VSS 30f
cw_x2p  x2p  VSS 30f
cw_x2n  x2n  VSS 30f
.ends pelsupplymod
