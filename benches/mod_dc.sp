mod_dc: whole modulator on transistors, DC input
* Use case 1 and the main function across the range: DC input u (FS), 221 clock cycles; the post
* script takes DOUT at each rising CLK edge and prints err_fs = |mean - u| over 200 cycles after 20,
* the summing node's common mode at the strobes (DR-1), the strobe-to-decision delay, DOUT glitches
* (DR-2) and the CPU seconds a cycle (DR-11).
.param u=0.5 ua=0 fin=10k test=0 tsel=0 trst=400n rsthi=1
vsup vsup 0 {vdd}
.include $ROOT/benches/mod_pins.inc
.control
save v(nclk) v(ndout) v(nvdd) v(nuin) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.sp) v(xdut.sn) v(xdut.ph1) v(xdut.q)
tran 5n 43.3u
rusage all
let clk = v(nclk)
let dout = v(ndout)
let vdd = v(nvdd)
let uin = v(nuin)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let scm = (v(xdut.sp) + v(xdut.sn))/2
let ph1 = v(xdut.ph1)
let q = v(xdut.q)
write mod.raw clk dout vdd uin x1 x2 scm ph1 q
.endc
.end
