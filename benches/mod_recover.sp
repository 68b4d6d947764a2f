mod_recover: whole modulator on transistors, started with Ci1 charged
* DR-10: the first integrator starts with its output at x0 (differential, +-0.4 V: Ci1 charged) and RST
* low, input +0.5 FS. The post script prints settle_cycles: cycles until both integrators' output common
* modes stay within 20 mV of their final values and |x1| stays within 0.3 V.
.param u=0.5 ua=0 fin=10k test=0 tsel=0 trst=1n rsthi=0 x0=0.4
vsup vsup 0 {vdd}
.include $ROOT/benches/mod_pins.inc
vx0  nx0 0 {x0}
.ic v(xdut.x1p)={0.35 + x0/2} v(xdut.x1n)={0.35 - x0/2} v(xdut.xint1.vg_p)=0.25 v(xdut.xint1.vg_n)=0.25
* with RST low the other floating nodes (int2's virtual grounds and outputs, the summing node) start at
* their working levels, and both OTAs' CMFB control nodes at their working value at tt (ota1_ac, ota2_ac:
* 0.79 V), so that the operating point exists and the OTAs start biased. int1 is simulated as
* extracted and flat, where OTA1's control node is xota_ctrl.
.ic v(xdut.x2p)=0.35 v(xdut.x2n)=0.35 v(xdut.xint2.vg_p)=0.25 v(xdut.xint2.vg_n)=0.25 v(xdut.sp)=0.25 v(xdut.sn)=0.25
.ic v(xdut.xint1.xota_ctrl)=0.789 v(xdut.xint2.xota.ctrl)=0.788
.control
save v(nclk) v(nvdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
tran 5n 9u
rusage time
let clk = v(nclk)
let vdd = v(nvdd)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2
let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2
write mod.raw clk vdd x1 cm1 cm2
.endc
.end
