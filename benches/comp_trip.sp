comp_trip: comparator trip point by bisection, after a decision of each sign, driven through the summing network
* Each trial is two strobes of the comparator on ffsum's summing node, whose far plates of C2 (x2) are
* moved by bench sources: the first strobe at vid = vpre sets the latch (and the comparator's memory of
* it), the second at vid = vtest is the one judged, read at 240 ns. Each side halves +-span once a trial,
* so eight trials over +-15 mV give 0.12 mV. alterparam and reset keep the run's mismatch draw, so both
* bisections see the same devices. Prints trip_after_high_mv and trip_after_low_mv (vid = sp - sn just
* before the strobe that flips the second decision), offset_mv (their mean) and hyst_mv (half their
* difference, positive when the comparator tends to keep its last decision).
.include $ROOT/spice/ffsum.spice
.param vpre = 20m vtest = 0 span = 15m trials = 8
.param gain = 1 xpre = {vpre/gain} xtest = {vtest/gain}
.csparam span = {span}
.csparam trials = {trials}

* SUPPLY AND LEVELS
VDD vdds 0 {vdd}
RVDD vdds vdd 1
RVSS vss 0 1
CDEC vdd vss 100p
VCMS cms 0 0.55
RCM cms vcm 50
VCIS cis 0 0.25
RCI cis vcmi 50
VCOS cos 0 0.35
RCO cos vcmo 50
VTP tp 0 0.675
VTN tn 0 0.425

* INPUTS
* u at VCM, x1 at vcmo; x2 = vcmo +- xpre/2, then +- xtest/2 while the summing node is reset (70 ns)
VINP inps 0 0.55
RINP inps inp 1k
VINN inns 0 0.55
RINN inns inn 1k
VX1P x1p 0 0.35
VX1N x1n 0 0.35
VX2P x2p 0 PWL(0 {0.35 + xpre/2} 70n {0.35 + xpre/2} 71n {0.35 + xtest/2})
VX2N x2n 0 PWL(0 {0.35 - xpre/2} 70n {0.35 - xpre/2} 71n {0.35 - xtest/2})

* PHASES
* The trial starts at the end of a ph2, with the summing node reset by en and by ph2d and ph2b. A short
* first ph1 (7-22 ns) sets the latch, and the judged strobe ends a whole ph1 (117.65-217.3 ns). The
* edges keep comp_res's spacing: ph1d falls 2 ns after the strobe (clk = ph1b rising), en rises 25 ns
* after it and falls with ph2d 5 ns before ph1d rises. The run ends at 240 ns, before en would reset the
* summing node after the judged strobe.
VCLK clks 0 PULSE(0 {vdd} 20n 1n 1n 96.65n 195.3n)
RCLK clks clk 50
VPH1D ph1ds 0 PWL(0 0 7n 0 8n {vdd} 22n {vdd} 23n 0 117.65n 0 118.65n {vdd} 217.3n {vdd} 218.3n 0)
RPH1D ph1ds ph1d 50
VPH1DB ph1dbs 0 PWL(0 {vdd} 7n {vdd} 8n 0 22n 0 23n {vdd} 117.65n {vdd} 118.65n 0 217.3n 0 218.3n {vdd})
RPH1DB ph1dbs ph1db 50
VEIN eins 0 PWL(0 0 7n 0 8n {vdd} 22n {vdd} 23n 0 117.65n 0 118.65n {vdd} 217.3n {vdd} 218.3n 0)
REIN eins ein 50
VEINB einbs 0 PWL(0 {vdd} 7n {vdd} 8n 0 22n 0 23n {vdd} 117.65n {vdd} 118.65n 0 217.3n 0 218.3n {vdd})
REINB einbs einb 50
* test-level gates held off through 1 kohm, as the logic drives them: tied straight to ideal sources, their
* branch currents stopped two model_mc draws of 200 with "timestep too small" at vexb#branch
VES ess 0 0
RES ess es 1k
VESB esbs 0 {vdd}
RESB esbs esb 1k
VEX exs 0 0
REX exs ex 1k
VEXB exbs 0 {vdd}
REXB exbs exb 1k
VEN ens 0 PWL(0 {vdd} 2n {vdd} 3n 0 45n 0 46n {vdd} 112.65n {vdd} 113.65n 0)
REN ens en 50
VENB enbs 0 PWL(0 0 2n 0 3n {vdd} 45n {vdd} 46n 0 112.65n 0 113.65n {vdd})
RENB enbs enb 50
VPH2D ph2ds 0 PWL(0 {vdd} 2n {vdd} 3n 0 22.6n 0 23.6n {vdd} 112.65n {vdd} 113.65n 0 217.9n 0 218.9n {vdd})
RPH2D ph2ds ph2d 50
VPH2B ph2bs 0 PWL(0 {vdd} 20.6n {vdd} 21.6n 0 110.65n 0 111.65n {vdd} 215.9n {vdd} 216.9n 0)
RPH2B ph2bs ph2b 50

* COMPARATOR AND ITS NETWORK
* The comparator is the first instance, so that it takes the run's first mismatch draw as it did with
* ideal sources on its pins.
x1 vdd vss sp sn clk q qb ready dout comp
xsum inp inn tp tn x1p x1n x2p x2n vcm vcmo vcmi ein einb es esb ex exb
+ ph1d ph1db en enb ph2d ph2b 0 vdd vss sp sn ffsum

* TOLERANCES
* abstol 100 pA: at 1 pA three model_mc draws of 200 stopped with "timestep too small" at a bench
* source's branch current; the trips of three draws moved by at most 0.01 mV against reltol 1e-4
.option abstol=1e-10

* TIME-STEP GUARD
* Breakpoints every 0.25 ns for 20 ns after each strobe and 10 ns after the reset edge keep the step short
* while the comparator regenerates and resets: with a 0.5 ns step limit alone one model_mc draw of 200
* stopped with "timestep too small" 0.6 ns after a strobe (ss_hot).
VBRK brk 0 PWL(0 0 20.00n 0 20.25n 1 20.50n 0 20.75n 1 21.00n 0 21.25n 1 21.50n 0 21.75n 1 22.00n 0 22.25n 1 22.50n 0 22.75n 1 23.00n 0 23.25n 1 23.50n 0 23.75n 1 24.00n 0 24.25n 1 24.50n 0 24.75n 1 25.00n 0 25.25n 1 25.50n 0 25.75n 1 26.00n 0 26.25n 1 26.50n 0 26.75n 1 27.00n 0 27.25n 1 27.50n 0 27.75n 1 28.00n 0 28.25n 1 28.50n 0 28.75n 1 29.00n 0 29.25n 1 29.50n 0 29.75n 1 30.00n 0 30.25n 1 30.50n 0 30.75n 1 31.00n 0 31.25n 1 31.50n 0 31.75n 1 32.00n 0 32.25n 1 32.50n 0 32.75n 1 33.00n 0 33.25n 1 33.50n 0 33.75n 1 34.00n 0 34.25n 1 34.50n 0 34.75n 1 35.00n 0 35.25n 1 35.50n 0 35.75n 1 36.00n 0 36.25n 1 36.50n 0 36.75n 1 37.00n 0 37.25n 1 37.50n 0 37.75n 1 38.00n 0 38.25n 1 38.50n 0 38.75n 1 39.00n 0 39.25n 1 39.50n 0 39.75n 1 40.00n 0 117.65n 0 117.90n 1 118.15n 0 118.40n 1 118.65n 0 118.90n 1 119.15n 0 119.40n 1 119.65n 0 119.90n 1 120.15n 0 120.40n 1 120.65n 0 120.90n 1 121.15n 0 121.40n 1 121.65n 0 121.90n 1 122.15n 0 122.40n 1 122.65n 0 122.90n 1 123.15n 0 123.40n 1 123.65n 0 123.90n 1 124.15n 0 124.40n 1 124.65n 0 124.90n 1 125.15n 0 125.40n 1 125.65n 0 125.90n 1 126.15n 0 126.40n 1 126.65n 0 126.90n 1 127.15n 0 127.40n 1 127.65n 0 215.30n 0 215.55n 1 215.80n 0 216.05n 1 216.30n 0 216.55n 1 216.80n 0 217.05n 1 217.30n 0 217.55n 1 217.80n 0 218.05n 1 218.30n 0 218.55n 1 218.80n 0 219.05n 1 219.30n 0 219.55n 1 219.80n 0 220.05n 1 220.30n 0 220.55n 1 220.80n 0 221.05n 1 221.30n 0 221.55n 1 221.80n 0 222.05n 1 222.30n 0 222.55n 1 222.80n 0 223.05n 1 223.30n 0 223.55n 1 223.80n 0 224.05n 1 224.30n 0 224.55n 1 224.80n 0 225.05n 1 225.30n 0 225.55n 1 225.80n 0 226.05n 1 226.30n 0 226.55n 1 226.80n 0 227.05n 1 227.30n 0 227.55n 1 227.80n 0 228.05n 1 228.30n 0 228.55n 1 228.80n 0 229.05n 1 229.30n 0 229.55n 1 229.80n 0 230.05n 1 230.30n 0 230.55n 1 230.80n 0 231.05n 1 231.30n 0 231.55n 1 231.80n 0 232.05n 1 232.30n 0 232.55n 1 232.80n 0 233.05n 1 233.30n 0 233.55n 1 233.80n 0 234.05n 1 234.30n 0 234.55n 1 234.80n 0 235.05n 1 235.30n 0)
RBRK brk 0 1meg

* NEXT STAGE
* q, qb and ready carry dacgate's input capacitance, dout the pin. The cell itself is left out: it was a
* quarter of the devices, and its output chain sent every trial's operating point into gmin stepping.
CLQ q vss 2f          $ dacgate's gate charge over a 1.2 V swing, 1.5-2.0 fF a pin at tt
CLQB qb vss 2f
CLR ready vss 2f
CLD dout vss 10f

.ic v(q)=0 v(qb)={vdd}
.save v(q) v(qb) v(sp) v(sn)
.control
setplot const

* NETWORK GAIN
* x2's step is set through the gain from x2 to vid that this draw shows for 20 mV on x2 at each sign,
* in one sampling phase, so that vpre, vtest and span are volts at the comparator's inputs.
let cal = 0
foreach side 1 -1
  let step = $side*0.02
  set step_v = "$&step"
  alterparam vpre = $step_v
  reset
  tran 1n 20n
  let vidv = v(sp) - v(sn)
  meas tran vidcal find vidv at=19.8n
  let const.cal = const.cal + $side*vidcal/0.04
  destroy
  setplot const
end
if cal <= 0 | cal >= 1
  echo "error: summing network gain $&cal outside 0 to 1"
  quit 1
end
set gain_v = "$&cal"
alterparam gain = $gain_v

* BISECTION
foreach side 1 -1
  let sgn = $side
  let pre = sgn*0.02
  set pre_v = "$&pre"
  alterparam vpre = $pre_v
  let lo = -span
  let hi = span
  let vid_lo = 0
  let vid_hi = 0
  let k = 0
  while k < trials
    let mid = (lo + hi)/2
    set mid_v = "$&mid"
    alterparam vtest = $mid_v
    reset
    tran 1n 240n 0 5n
    let vidv = v(sp) - v(sn)
    meas tran vid find vidv at=215.1n
    meas tran qend find v(q) at=240n
    meas tran qbend find v(qb) at=240n
    let up = qend - qbend
    if up > 0
      let const.hi = const.mid
      let const.vid_hi = vid
    else
      let const.lo = const.mid
      let const.vid_lo = vid
    end
    destroy
    setplot const
    let k = k + 1
  end
  * a trip point that never left the span's end lies outside it: no reading
  if lo <= -span | hi >= span
    echo "error: trip point outside +-$&span V"
    quit 1
  end
  * The trip is read as vid at both ends of the last step, which carries this draw's own network gain
  * and offset rather than the capacitor ratio.
  if sgn > 0
    let trip_after_high_mv = (vid_lo + vid_hi)/2*1e3
  else
    let trip_after_low_mv = (vid_lo + vid_hi)/2*1e3
  end
end
let offset_mv = (trip_after_high_mv + trip_after_low_mv)/2
let hyst_mv = (trip_after_low_mv - trip_after_high_mv)/2
echo "trip_after_high_mv = $&trip_after_high_mv"
echo "trip_after_low_mv = $&trip_after_low_mv"
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"
rusage all
.endc
.end
