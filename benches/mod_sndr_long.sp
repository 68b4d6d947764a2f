mod_sndr_long: whole modulator on transistors, -6 dBFS sine over 4118 cycles at tt
* A sine at 0.5 FS in bin 9 of the 4096 cycles after 20 settling cycles (fin = 9 fs/4096 = 11.25 kHz);
* the first two cycles are held in reset. Only the clock and DOUT are saved.
.param u=0 ua=0.5 fin=11.25k test=0 tsel=0 trst=400n rsthi=1
vsup vsup 0 {vdd}
.include $ROOT/benches/mod_pins.inc
.control
save v(nclk) v(ndout) v(nvdd)
tran 5n 804.3u
rusage all
let clk = v(nclk)
let dout = v(ndout)
let vdd = v(nvdd)
write mod.raw clk dout vdd
.endc
.end
