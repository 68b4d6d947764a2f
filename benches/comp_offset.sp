comp_offset: comparator input-referred offset from a slow ramp, up and down, one strobe a 0.2 mV step
* The differential input vid = v(inp) - v(inn) ramps from -15 mV to +15 mV over 150 strobes and back over
* 150 more (0.2 mV a strobe; 15 mV is 4.7 times the offset sigma), common mode vcmi = 0.25 V, from bench sources at the comparator pins.
* clk (the comparator's clk pin, ph1b): 5.12 MHz, high 97.7 ns, 1 ns edges, 50 ohm; first strobe at 20.5 ns,
* where vid = -15 mV, so the latch starts from a defined decision (q = 0).
* The post script takes the trip points (q's first change on the way up and on the way down, at the
* strobe's vid) and prints their mean as offset_mv. Run with mismatch (samples) at tt.

.param ts0 = 20.5n tper = 195.3n
VDD vdds 0 {vdd}
RVDD vdds vdd 1
RVSS vss 0 1
CDEC vdd vss 100p
VCLK clks 0 PULSE(0 {vdd} 20n 1n 1n 96.65n 195.3n)
RCLK clks clk 50
VIP inp 0 PWL(0 0.2425 {ts0} 0.2425 {ts0 + 150*tper} 0.2575 {ts0 + 300*tper} 0.2425)
VIN inn 0 PWL(0 0.2575 {ts0} 0.2575 {ts0 + 150*tper} 0.2425 {ts0 + 300*tper} 0.2575)

x1 vdd vss inp inn clk q qb ready dout comp

* next stage: dacgate's gates on q and qb (about 10 fF each), the pin on dout (10 fF)
CLQ q vss 10f
CLQB qb vss 10f
CLD dout vss 10f

.ic v(q)=0 v(qb)={vdd}
.save v(clk) v(q) v(inp) v(inn)
.control
tran 2n 58.8u
let vid = v(inp) - v(inn)
let clk = v(clk)
let q = v(q)
write comp_offset.raw clk q vid
.endc
.end
