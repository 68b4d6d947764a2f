ota1_offset: OTA1 input-referred offset, DC sweep of the differential input
* RST is held high so that the reset amplifier closes the common-mode loop at DC, where the switched
* CMFB capacitors are open. The differential path is the one of normal operation. inn sits at vcmi and
* inp is swept around it; Vos is -vid where outp - outn crosses zero, and gain_db the slope there (the
* differential DC gain at the OTA's own operating point, for the model's Monte Carlo).

Vsup vdds 0 {vdd}
Rsup vdds vdd 1
Iib ib 0 10u
Rib ib 0 10meg
Vcmo vcmos 0 0.35
Rcmo vcmos vcmo 50
Vph1 ph1 0 0
Vph1b ph1b 0 {vdd}
Vph2 ph2 0 {vdd}
Vph2b ph2b 0 0
Vrst rst 0 {vdd}
Vrstb rstb 0 0
Vid inp vcmi 0
Vcmi vcmi 0 0.25
Rinn vcmi inn 1

xota vdd 0 inp inn outp outn vcmo ib ph1 ph1b ph2 ph2b rst rstb ota1
Cwp outp 0 50f
Cwn outn 0 50f

.control
dc Vid -25m 25m 0.05m
let vout = v(outp) - v(outn)
meas dc vz when vout=0 cross=1
let offset_mv = -vz * 1e3
echo "offset_mv = $&offset_mv"
let gain = deriv(vout)
meas dc gz find gain when vout=0 cross=1
let gain_db = db(gz)
echo "gain_db = $&gain_db"
.endc
.end
