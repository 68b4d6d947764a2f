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

PERFORMANCE_TABLE

## Blocks and budgets

BLOCK_TABLE

## Plots

![Integrator outputs and DOUT, -6 dBFS sine, tt](img/main_tt.png)

Integrator outputs x1, x2 and DOUT over the 512 cycles after 20, -6 dBFS 10 kHz sine at tt (bench
mod_agree, schematic), written by `make` (tools/main_job.py).
