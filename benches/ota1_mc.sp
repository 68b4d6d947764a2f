ota1_mc: OTA1 offset, DC gain, loop gain and noise of one mismatch draw, from DC, AC and .noise
* RST is held high, so that OTA1's own reset amplifier sets ctrl and holds the output common mode at
* vcmo. The switched CMFB capacitors pass no DC, and the reset loop stands in for them at DC with the
* same target, in place of ota1_ac's 2.3 us transient. The OTA is the first kit device in the deck, so
* that it takes the same mismatch draw as in ota1_offset. AC and .noise run with the measured offset
* applied at the input, so that the outputs sit balanced as in the integrator.

* ---- supplies and bench sources ----
Vsup vdds 0 {vdd}
Rsup vdds vdd 1
Iib ib 0 10u
Rib ib 0 10meg noisy=0
Vcmo vcmos 0 0.35
Rcmo vcmos vcmo 50 noisy=0
Vcmi vcmi 0 0.25
Vref vrefs 0 0.55
Rref vrefs vref 50 noisy=0
Vph1 ph1 0 0
Vph1b ph1b 0 {vdd}
Vph2 ph2 0 {vdd}
Vph2b ph2b 0 0
Vrst rst 0 {vdd}
Vrstb rstb 0 0

xota vdd 0 gp gn outp outn vcmo ib ph1 ph1b ph2 ph2b rst rstb ota1

* ---- the first integrator around the OTA, integration phase ----
XCs1p fbp bp cap_cmim w=13.49u l=13.49u m=4
XCs1n fbn bn cap_cmim w=13.49u l=13.49u m=4
Rbp bp vref 3k noisy=0
Rbn bn vref 3k noisy=0
XCi1p fbp outn cap_cmim w=13.49u l=13.49u m=16
XCi1n fbn outp cap_cmim w=13.49u l=13.49u m=16
Cwp outp 0 50f
Cwn outn 0 50f
Lvgp fbp vcmi 1e12
Lvgn fbn vcmi 1e12
Vzp gp fbp dc 0 ac 0.5
Vzn gn fbn dc 0 ac 0.5 180
Izp 0 gp dc 0 ac 0
Izn 0 gn dc 0 ac 0 180

.control
* ---- 1. offset and DC gain ----
save v(outp) v(outn) v(xota.ctrl)
dc Vzp -5m 5m 0.05m
let vout = v(outp) - v(outn)
meas dc vz when vout=0 cross=1
let offset_mv = -vz * 1e3
echo "offset_mv = $&offset_mv"
let gain = deriv(vout)
meas dc gz find gain when vout=0 cross=1
let gain_db = db(gz)
echo "gain_db = $&gain_db"
setplot const
let vbal = dc1.vz
let sw = 0
let bfu = 0

* ---- 2. operating point with the offset applied ----
alter vzp dc = vbal
op
let vocm_v = (v(outp) + v(outn))/2
let vctrl_v = v(xota.ctrl)
echo "vocm_v = $&vocm_v"
echo "vctrl_v = $&vctrl_v"

* ---- 3. loop gain by voltage, then current injection ----
save v(outp) v(outn) v(gp) v(gn) v(fbp) v(fbn) i(vzp) i(vzn)
ac dec 20 1k 10g
alter vzp acmag = 0
alter vzn acmag = 0
alter izp acmag = 0.5
alter izn acmag = 0.5
ac dec 20 1k 10g
let vx = ac1.v(gp) - ac1.v(gn)
let tv = -(ac1.v(fbp) - ac1.v(fbn))/vx
let r = i(vzp) - i(vzn)
let ti = r/(1 - r)
let T = (tv*ti - 1)/(tv + ti + 2)
let A = (ac1.v(outp) - ac1.v(outn))/vx
set wr_singlescale
set wr_vecnames
wrdata ota_ac.dat A T
let tmag = mag(T)
meas ac bfu_hz when tmag=1 fall=1
let const.bfu = bfu_hz

* ---- 4. .noise, virtual grounds tied to vcmi as in ota1_ac ----
alter izp acmag = 0
alter izn acmag = 0
alter vzp acmag = 1
alter vzn acmag = 0
alter lvgp = 1e-12
alter lvgn = 1e-12
delete all
noise v(outp,outn) vzp dec 10 100k 10meg
setplot previous
let const.sw = vecmin(inoise_spectrum)
noise v(outp,outn) vzp dec 20 78 20k
let p1f = inoise_total^2 - const.sw^2*(20e3 - 78)
let noise_white_nv_est = const.sw*1e9
let noise_inband_uv_est = sqrt(const.sw^2*pi/2*const.bfu/128 + p1f)*1e6
let noise_1f_uv_est = sqrt(p1f)*1e6
echo "noise_white_nv_est = $&noise_white_nv_est"
echo "noise_inband_uv_est = $&noise_inband_uv_est"
echo "noise_1f_uv_est = $&noise_1f_uv_est"
.endc
.end
