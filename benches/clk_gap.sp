clk_gap: clkgen, 150 fF on each output; non-overlap gap, ph to phd fall delay, supply current
* CLK: 5.12 MHz (T = 195.3 ns), 50 %, 1 ns edges, 50 ohm. Supply {vdd} through 1 ohm, 100 pF off chip.
* The second and third clock cycles are measured; the first settles the start-up.
* Gap (each direction): first rising edge of the other group (phX, phXd) minus the later falling edge
* of this group, at vdd/2. dly: phX falling to phXd falling, the smaller of the two phases.

VDD vdds 0 {vdd}
RVDD vdds vdd 1
RVSS vss 0 1
CDEC vdd vss 100p
VCLK clks 0 PULSE(0 {vdd} 10n 1n 1n 96.65n 195.3n)
RCLK clks clk 50

x1 vdd vss clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db clkgen

* next-stage load: switch gates and wiring, about 150 fF on each output
CL1 ph1 vss 150f
CL2 ph1b vss 150f
CL3 ph1d vss 150f
CL4 ph1db vss 150f
CL5 ph2 vss 150f
CL6 ph2b vss 150f
CL7 ph2d vss 150f
CL8 ph2db vss 150f

.save v(vdds) v(clk) v(ph1) v(ph1d) v(ph2) v(ph2d) v(ph1b) v(ph2b) v(ph1db) v(ph2db) vdd#branch
.control
tran 0.05n 600n
meas tran vsup FIND v(vdds) AT=1n
let vh = vsup / 2
* cycle 2: clk rises at 205.8 ns, falls at 303.5 ns; cycle 3 at 401.1 and 498.8 ns
meas tran f1 WHEN v(ph1)=vh FALL=1 TD=250n
meas tran f1d WHEN v(ph1d)=vh FALL=1 TD=250n
meas tran r2 WHEN v(ph2)=vh RISE=1 TD=250n
meas tran r2d WHEN v(ph2d)=vh RISE=1 TD=250n
meas tran f2 WHEN v(ph2)=vh FALL=1 TD=350n
meas tran f2d WHEN v(ph2d)=vh FALL=1 TD=350n
meas tran r1 WHEN v(ph1)=vh RISE=1 TD=350n
meas tran r1d WHEN v(ph1d)=vh RISE=1 TD=350n
meas tran iavg AVG vdd#branch FROM=200.5n TO=591.1n
* min(a, b) = (a + b - |a - b|)/2, max(a, b) = (a + b + |a - b|)/2
let g12 = ((r2 + r2d - abs(r2 - r2d)) - (f1 + f1d + abs(f1 - f1d))) / 2
let g21 = ((r1 + r1d - abs(r1 - r1d)) - (f2 + f2d + abs(f2 - f2d))) / 2
let gap_ns = (g12 + g21 - abs(g12 - g21)) / 2 * 1e9
let d1 = f1d - f1
let d2 = f2d - f2
let dly_ns = (d1 + d2 - abs(d1 - d2)) / 2 * 1e9
let idd_ua = -iavg * 1e6
echo "gap_ns = $&gap_ns"
echo "dly_ns = $&dly_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
