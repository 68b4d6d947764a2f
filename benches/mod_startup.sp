mod_startup: whole modulator on transistors, supply ramped from 0
* The supply ramps from 0 to {vdd} in 1 us with the clock running; RST is high until the ninth rising
* CLK edge, about 4 cycles after the ramp. The post script samples both integrators' output common
* modes at each rising CLK edge after the ramp and prints settle_cycles: cycles until both stay within
* 20 mV of their final values.
* The run starts from rest (uic): at t = 0 the supply is 0 and every capacitor is discharged, as on a
* chip before power-up. An operating point at zero supply is ill-posed (nodes between devices that are
* all off) and was reached only through ngspice's transient fallback.
* RST falls with a rising CLK edge, as the logic releases it and as in the other decks, so that the
* time-step guard after the edge covers the release; released 13 ns into a cycle it stopped a run at ff_cold
.param u=0.5 ua=0 fin=10k test=0 tsel=0 trst={10n + 9*195.3125n - 0.625n} rsthi=1
vsup vsup 0 pwl(0 0 1u {vdd})
vtr  ntr 0 1u
.include $ROOT/benches/mod_pins.inc
.control
save v(nclk) v(nvdd) v(ntr) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
tran 5n 9u uic
rusage time
let clk = v(nclk)
let vdd = v(nvdd)
let tramp = v(ntr)
let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2
let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2
write mod.raw clk vdd tramp cm1 cm2
.endc
.end
