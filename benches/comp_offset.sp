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
* Time-step guard (bench only; it drives nothing of the comparator): breakpoints every 0.25 ns for 10 ns
* after each clk edge starts. Without them 2 of 30 samples stopped with "timestep too small" at the
* supply, as the modulator runs did, while the outputs regenerated after a 0.3 ns step (design notes, "simulation").
VBRK brk 0 PWL(0 0 20.00n 0 20.25n 1 20.50n 0 20.75n 1 21.00n 0 21.25n 1 21.50n 0 21.75n 1 22.00n 0 22.25n 1 22.50n 0 22.75n 1 23.00n 0 23.25n 1 23.50n 0 23.75n 1 24.00n 0 24.25n 1 24.50n 0 24.75n 1 25.00n 0 25.25n 1 25.50n 0 25.75n 1 26.00n 0 26.25n 1 26.50n 0 26.75n 1 27.00n 0 27.25n 1 27.50n 0 27.75n 1 28.00n 0 28.25n 1 28.50n 0 28.75n 1 29.00n 0 29.25n 1 29.50n 0 29.75n 1 30.00n 0 70.00n 0 117.65n 0 117.90n 1 118.15n 0 118.40n 1 118.65n 0 118.90n 1 119.15n 0 119.40n 1 119.65n 0 119.90n 1 120.15n 0 120.40n 1 120.65n 0 120.90n 1 121.15n 0 121.40n 1 121.65n 0 121.90n 1 122.15n 0 122.40n 1 122.65n 0 122.90n 1 123.15n 0 123.40n 1 123.65n 0 123.90n 1 124.15n 0 124.40n 1 124.65n 0 124.90n 1 125.15n 0 125.40n 1 125.65n 0 125.90n 1 126.15n 0 126.40n 1 126.65n 0 126.90n 1 127.15n 0 127.40n 1 127.65n 0 195.30n 0) r=0
RBRK brk 0 1meg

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
