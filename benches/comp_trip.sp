comp_trip: comparator trip point by bisection, after a decision of each sign
* Each trial is two strobes: the first at vid = vpre sets the latch (and the comparator's memory of
* it), the second at vid = vtest is the one judged, read at 250 ns. Each side halves +-span once a
* trial, so eight trials over +-15 mV give 0.12 mV. alterparam and reset keep the run's mismatch draw,
* so both bisections see the same devices. Prints trip_after_high_mv and trip_after_low_mv (the input
* that flips the second decision), offset_mv (their mean) and hyst_mv (half their difference,
* positive when the comparator tends to keep its last decision).
.param vpre = 20m vtest = 0 span = 15m trials = 8
.csparam span = {span}
.csparam trials = {trials}
VDD vdds 0 {vdd}
RVDD vdds vdd 1
RVSS vss 0 1
CDEC vdd vss 100p
VCLK clks 0 PULSE(0 {vdd} 20n 1n 1n 96.65n 195.3n)
RCLK clks clk 50
* vid = vpre for the first strobe (20.5 ns), moved to vtest while the comparator resets (120-140 ns)
VIP inp 0 PWL(0 {0.25 + vpre/2} 120n {0.25 + vpre/2} 140n {0.25 + vtest/2})
VIN inn 0 PWL(0 {0.25 - vpre/2} 120n {0.25 - vpre/2} 140n {0.25 - vtest/2})

x1 vdd vss inp inn clk q qb ready dout comp
* time-step guard as in mod_pins.inc (bench only): breakpoints every 0.25 ns for 10 ns after each clk edge
VBRK brk 0 PWL(0 0 20.00n 0 20.25n 1 20.50n 0 20.75n 1 21.00n 0 21.25n 1 21.50n 0 21.75n 1 22.00n 0 22.25n 1 22.50n 0 22.75n 1 23.00n 0 23.25n 1 23.50n 0 23.75n 1 24.00n 0 24.25n 1 24.50n 0 24.75n 1 25.00n 0 25.25n 1 25.50n 0 25.75n 1 26.00n 0 26.25n 1 26.50n 0 26.75n 1 27.00n 0 27.25n 1 27.50n 0 27.75n 1 28.00n 0 28.25n 1 28.50n 0 28.75n 1 29.00n 0 29.25n 1 29.50n 0 29.75n 1 30.00n 0 70.00n 0 117.65n 0 117.90n 1 118.15n 0 118.40n 1 118.65n 0 118.90n 1 119.15n 0 119.40n 1 119.65n 0 119.90n 1 120.15n 0 120.40n 1 120.65n 0 120.90n 1 121.15n 0 121.40n 1 121.65n 0 121.90n 1 122.15n 0 122.40n 1 122.65n 0 122.90n 1 123.15n 0 123.40n 1 123.65n 0 123.90n 1 124.15n 0 124.40n 1 124.65n 0 124.90n 1 125.15n 0 125.40n 1 125.65n 0 125.90n 1 126.15n 0 126.40n 1 126.65n 0 126.90n 1 127.15n 0 127.40n 1 127.65n 0 195.30n 0) r=0
RBRK brk 0 1meg
* next stage: dacgate's gates on q and qb, the pin on dout
CLQ q vss 10f
CLQB qb vss 10f
CLD dout vss 10f

.ic v(q)=0 v(qb)={vdd}
.save v(q) v(qb)
.control
setplot const
foreach side 1 -1
  let sgn = $side
  let pre = sgn*0.02
  set pre_v = "$&pre"
  alterparam vpre = $pre_v
  let lo = -span
  let hi = span
  let k = 0
  while k < trials
    let mid = (lo + hi)/2
    set mid_v = "$&mid"
    alterparam vtest = $mid_v
    reset
    tran 1n 250n
    meas tran qend find v(q) at=250n
    meas tran qbend find v(qb) at=250n
    let up = qend - qbend
    if up > 0
      let const.hi = const.mid
    else
      let const.lo = const.mid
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
  if sgn > 0
    let trip_after_high_mv = (lo + hi)/2*1e3
  else
    let trip_after_low_mv = (lo + hi)/2*1e3
  end
end
let offset_mv = (trip_after_high_mv + trip_after_low_mv)/2
let hyst_mv = (trip_after_low_mv - trip_after_high_mv)/2
echo "trip_after_high_mv = $&trip_after_high_mv"
echo "trip_after_low_mv = $&trip_after_low_mv"
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"
rusage time
.endc
.end
