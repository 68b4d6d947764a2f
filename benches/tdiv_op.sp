tdiv_op: test-level divider, operating point
* VREFP / VREFN from the bench through 50 ohm; the taps unloaded (their mean current is zero in
* test mode). Prints tp_v, tn_v, the string current i_ua and the ratio error
* ratio_err_pct = |(tp - tn)/(VREFP - VREFN) - 0.5| / 0.5 x 100, with VREFP and VREFN taken at the
* cell's pins (after the 50 ohm sources).

vvdd vdd 0 {vdd}
vrp vrp_s 0 0.8
rrp vrp_s vrefp 50
vrn vrn_s 0 0.3
rrn vrn_s vrefn 50
x1 vrefp vrefn tp tn 0 tdiv

.control
op
let ip = (v(vrp_s) - v(vrefp)) / 50
let ratio = (v(tp) - v(tn)) / (v(vrefp) - v(vrefn))
let err = abs(ratio - 0.5) / 0.5 * 100
let tpv = v(tp)
let tnv = v(tn)
let iua = ip * 1e6
echo "tp_v = $&tpv"
echo "tn_v = $&tnv"
echo "i_ua = $&iua"
echo "ratio_err_pct = $&err"
.endc
.end
