mod_test: whole modulator on transistors in test mode
* TEST = 1: the loop samples tdiv's taps instead of INP/INN (which sit at VCM). TSEL = 0 must give
* +0.5 FS and TSEL = 1 -0.5 FS (crossed taps, at int1's Cs1 and ffsum's Cu alike). The post script
* prints mean_fs and err_fs = |mean - level| over 200 cycles after 20, and tap_err_pct, the divider's
* ratio error as the loop loads it (tp - tn at the sampling edges against half of VREFP - VREFN at the pins).
.param u=0 ua=0 fin=10k test=1 tsel=0 trst=400n rsthi=1
vsup vsup 0 {vdd}
.include $ROOT/benches/mod_pins.inc
.control
save v(nclk) v(ndout) v(nvdd) v(nlvl) v(xdut.tp) v(xdut.tn) v(xdut.ph1d) v(nrefp) v(nrefn)
tran 5n 43.3u
rusage time
let clk = v(nclk)
let dout = v(ndout)
let vdd = v(nvdd)
let lvl = v(nlvl)
let tp = v(xdut.tp)
let tn = v(xdut.tn)
let ph1d = v(xdut.ph1d)
let vrefp = v(nrefp)
let vrefn = v(nrefn)
write mod.raw clk dout vdd lvl tp tn ph1d vrefp vrefn
.endc
.end
