# pelsupplymod datasheet

Second-order 1-bit switched-capacitor delta-sigma modulator, IHP SG13G2, 1.2 V. Supply and thermal
monitor channel: 20 kHz signal band, OSR 128, fs = 5.12 MHz. Feed-forward MOD2 with extra input
feed-in: STF = 1, NTF = (1 - z^-1)^2. Production self-test from an on-chip divider.

Every figure below names the bench (signoff/pelsupplymod.toml) and the corner it comes from, and is
from the schematic (transistors, estimated wire loads) unless it says model. Noise figures from
.noise are estimates. Status of each specification row: README.md, "Results".

## Pins

| pin | direction | level | notes |
|---|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V | benches: {vdd} through 1 ohm, 100 pF off chip |
| INP, INN | analog in | VCM +- u Vref/2, u in FS (+-1 FS = +-0.5 V differential) | sampled on 1.1 pF a side (bootstrapped switches); benches: 1 kohm a side |
| VREFP, VREFN | analog in | 0.80 V / 0.30 V (Vref = 0.5 V) | each draws the DAC charge of Cs1 every cycle and feeds tdiv (<= 5 uA) |
| VCM | analog in | 0.55 V | common mode of input, references and test levels; feeds the bias cell's rppd string (about 10 uA) |
| IBIAS | current in | 10 uA into the pin | mirrored to both OTAs |
| CLK | digital in | 5.12 MHz, 50 % | ph1 follows CLK high, ph2 CLK low |
| RST | digital in | high: integrators and CMFB held in reset, summing node at vcmi | must be high at power-up and for >= 4 cycles after (the self-test logic drives it) |
| TEST, TSEL | digital in | TEST = 1: the loop samples tdiv's taps; TSEL = 0: +0.5 FS, TSEL = 1: -0.5 FS | static during a measurement |
| DOUT | digital out | 1 = +Vref fed back | changes after CLK falls (the strobe), held through the cycle; sample on CLK's rising edge |

## Operating conditions

Supply 1.08-1.32 V; junction temperature -20 to 110 C; corners of the sign-off: tt (1.2 V, 27 C),
ss_hot (1.08 V, 110 C), ss_cold (1.08 V, -20 C), ff_cold (1.32 V, -20 C), with the kit's resistor,
capacitor and bipolar corners (wcs at ss, bcs at ff).

## Transfer

v[n] = sgn(u[n] + 8 x1[n] + 10 x2[n]), x1[n+1] = x1[n] + 0.25 (u[n] - v[n]), x2[n+1] = x2[n] + 0.4 x1[n].
The mean of DOUT (as +-1) over a record equals the input in FS.

## Figures by corner

<!-- corners:begin -->
<!-- corners:end -->

## Blocks and budgets

| block | what it is | budget of the plan (tt, 1.2 V) | rows and benches that measure it |
|---|---|---|---|
| ota1 | two-stage Miller OTA, PMOS input pair at VCMI, SC CMFB on the output sources, reset amplifier | 150 uA; gain >= 55 dB, PM >= 55 deg at beta = 0.2 | ota1_gain, ota1_pm (ota1_ac); int1_settling (int1_settle); noise estimates in ota1_ac |
| ota2 | same topology, scaled for int2 | 50 uA; PM >= 55 deg | ota2_pm (ota2_ac) |
| int1 | bootstrapped input, test-level and DAC switches, Cs1 1.1 pF, Ci1 4.4 pF (k1 = 0.25), ota1 | x1 <= 0.23 V at 0.8 FS (row: 0.3 V) | int1_settling, int1_swing (mod_swing), switch_ronc and int1_path_ron (sw_ron) |
| int2 | Cs2/Ci2 (k2 = 0.4), ota2 | | dc_transfer, startup (whole modulator) |
| ffsum | passive charge sum u + 8 x1 + 10 x2 onto the comparator's input, reset to VCMI | summing-node common mode 0.23-0.27 V | sum_cm (mod_dc) |
| comp | PMOS-input StrongARM, latch holding q through reset, ready (AOI22), DOUT buffer | 10 uA; resolve <= 20 ns at 1.08 V, slow | comp_resolve (comp_res), comp_latch_hold, comp_offset (30 samples) |
| clkgen | non-overlapping ph1/ph2 with delayed ph1d/ph2d and complements, rppd-cmim delays | 30 uA with the switch drivers | clk_gap_min, clk_gap_max (clk_gap) |
| dacgate, selgate | DAC switch gating by ph2d and ready; test-level selection by TEST and TSEL | | dc_transfer, test_levels (mod_test) |
| bias | cascoded mirrors from the 10 uA pin, VCMI and VCMO on rppd | 40 uA | bias_op (not a row); every transistor row through it |
| tdiv | always-on rppd string between VREFP and VREFN with decoupled taps (self-test levels) | <= 5 uA | tdiv_ratio (tdiv_op), test_levels |

Measured figures of each row, by corner: the table above ("Figures by corner") and README.md, "Results".

## Plots

![Integrator outputs and DOUT, -6 dBFS sine, tt](img/main_tt.png)

Integrator outputs x1, x2 and DOUT over the 512 cycles after 20, -6 dBFS 10 kHz sine at tt (bench
mod_agree, schematic), written by `make` (tools/main_job.py).
