# pelsupplymod: blocks, ports, levels and phases

This page fixes the interface of every block, so that each can be designed and benched alone and
wired above without surprises. Port order is the `.subckt` order. Levels are at the corners of the
specification (1.08-1.32 V, -20 to 110 C) unless a line says otherwise.

## Levels

| node | level | where from |
|---|---|---|
| VDD / VSS | 1.08-1.32 V | pins |
| VREFP / VREFN | 0.80 / 0.30 V; Vref = 0.5 V, FS = +-0.5 V differential | pins (50 ohm bench source) |
| VCM | 0.55 V | pin (50 ohm): input, reference and test-level common mode |
| INP / INN | VCM +- u Vref/2 | pins (1 kohm bench source each) |
| tp / tn | VREFN + 3/4 Vref = 0.675 V / VREFN + 1/4 Vref = 0.425 V | tdiv |
| vcmi | 0.25 V: OTA input common mode, virtual grounds, summing node | bias (rppd string from VCM) |
| vcmo | 0.35 V: OTA output common mode | bias (rppd string from VCM) |

With vcmo = 0.35 V the integrator outputs, held at the end of each phase, stay between 0.2 and 0.5 V
on each side at any input up to 0.8 FS (x1 <= 0.23 V, x2 <= 0.3 V differential), so the switches on
them are long-channel NMOS (the reverse short-channel effect lowers Vth at L = 0.5 um); only the
nodes that span 0.3-0.8 V with precision needs (int1's bottom plates: input, test level, VREFP) are
bootstrapped.

## Phases

CLK (5.12 MHz, T = 195.3 ns) enters clkgen.

- ph1 is high while CLK is high, ph2 while CLK is low, never overlapping.
- ph1d and ph2d rise with (or just after) ph1 and ph2, and fall about 2 ns after them
  (bottom-plate sampling: the top plate opens first).
- No signal of the ph1 group (ph1, ph1d) is high while one of the ph2 group (ph2, ph2d) is: the gap
  from the later falling edge of one group to the first rising edge of the other is >= 2 ns at
  ff_cold and <= 6 ns at ss_cold.
- Each phase comes with its complement (ph1b, ph1db, ph2b, ph2db).
- The comparator evaluates while ph1b is high: its strobe is the falling edge of ph1, shortly after
  CLK falls. Its SR latch holds v through the comparator's reset (ph1 high).
- en = ph2d AND ready (dacgate). The DAC closes on en AND v (da) or en AND vb (db); the summing
  node and the far plates of ffsum reset on en, so an undecided comparator never loses its input.

## Sign convention

- u = (INP - INN)/Vref. v = +1 when q = 1.
- q = 1 when comp's inp > inn at the strobe.
- int1: x1[n+1] = x1[n] + k1 (u[n] - v[n]), x1 = outp - outn of int1 (k1 = Cs1/Ci1 = 0.25).
- int2: x2[n+1] = x2[n] + k2 x1[n], x2 = outp - outn of int2 (k2 = Cs2/Ci2 = 0.4).
- ffsum: inp - inn of the comparator = (Cu u Vref + C1 x1 + C2 x2)/Ctotal with Cu : C1 : C2 = 1 : 8 : 10.
- Test mode (TEST = 1): TSEL = 0 feeds u = +0.5 FS (P side samples tp, N side tn: about 3072 ones in
  4096 cycles); TSEL = 1 feeds u = -0.5 FS (crossed: about 1024 ones).

## Leaf cells (xschem/, netlisted to build/xschem/CELL.spice)

| cell | ports | function, budget |
|---|---|---|
| ota1 | vdd vss inp inn outp outn vcmo ib ph1 ph1b ph2 ph2b rst rstb | two-stage Miller, PMOS input at vcmi, SC CMFB (Cs/Cc >= 1/4) to vcmo, CMFB precharged while rst; outp - outn = A (inp - inn); <= 150 uA; A0 >= 60 dB; fu >= 35 MHz at ss_hot with the pair's capacitance, PM >= 60 deg in int1's loop; white input noise <= 12 nV/rtHz (gm1 >= 0.27 mS); pair >= 50 um2, loads >= 100 um2 each |
| ota2 | as ota1 | same topology, scaled: <= 50 uA; A0 >= 40 dB; PM >= 60 deg in int2's loop |
| comp | vdd vss inp inn clk q qb ready dout | PMOS-input StrongARM at vcmi, evaluates while clk is high (clk = ph1b), resets low; NOR SR latch so q holds through reset; ready high once the outputs split, low in reset; dout = q buffered for the pin (10 fF); 1 mV in <= 20 ns at ss; <= 10 uA; kickback <= 1 mV at the summing node |
| clkgen | vdd vss clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db | non-overlapping two-phase generator as above; <= 30 uA with its loads |
| dacgate | vdd vss ph2d ready q qb en enb da dab db dbb | en = ph2d & ready; da = en & q; db = en & qb; with complements |
| selgate | vdd vss ph rst test tsel ein einb es esb ex exb rsto rstob | ein = ph & !test; es = ph & test & !tsel (straight); ex = ph & test & tsel (crossed); rsto / rstob: RST buffered; with complements |
| bias | vdd vss ibias vcm ib1 ib2 vcmi vcmo | cascoded NMOS sinks of 10 uA at ib1 (ota1) and ib2 (ota2), mirrored from the 10 uA bench current into ibias; vcmi and vcmo from an rppd string on VCM, decoupled by cap_cmim; <= 40 uA with the 10 uA |
| swboot | vdd vss a b en enb | bootstrapped NMOS switch between a (the driven side, which the gate tracks) and b; on while en is high; Ron x C <= 12 ns on the node it samples at ss_cold |
| swn | a b g vss | NMOS switch, minimum length, 1/0.13 um, for nodes at or below 0.3 V (vcmi, VREFN) |
| swn2 | a b g vss | as swn, 2/0.13 um (int1's top plate to vcmi) |
| swn4 | a b g vss | as swn, 4/0.13 um (int1's integration path and DAC to VREFN) |
| swnl | a b g vss | NMOS switch, long channel, 1/0.5 um, for the integrator outputs and vcmo (0.2-0.55 V) |
| swnl2 | a b g vss | as swnl, 2/0.5 um (int2's sampling switches) |
| swp | a b gb vdd | PMOS switch, 2/0.13 um, for VREFP (0.8 V); on while gb is low |
| swp4 | a b gb vdd | as swp, 8/0.13 um (int1's DAC to VREFP) |
| swt | a b g gb vdd vss | long-channel transmission gate for ffsum's small input caps (0.3-0.8 V, 25 fF) |
| swt10 | a b g gb vdd vss | as swt, ten times its width (int1's test levels on Cs1) |
| tdiv | vrefp vrefn tp tn vss | always-on rppd string VREFN..VREFP, >= 100 kohm, taps at 1/4 (tn) and 3/4 (tp), each decoupled by a cap_cmim to vss, no series switch; (tp - tn)/(VREFP - VREFN) = 0.5 +- 0.2 % at every corner |

The bias cell sinks each OTA's 10 uA through an NMOS cascode that holds its current for pin voltages
from 0.3 V to VDD; each OTA takes its bias in a diode-connected PMOS (or a cascoded PMOS stack) at its
ib pin, whose voltage stays >= 0.35 V at ss_cold, 1.08 V.

## Levels above (spice/, hand-written)

| block | ports |
|---|---|
| int1 | vdd vss inp inn tp tn vrefp vrefn vcmi vcmo ib ein einb es esb ex exb da dab db dbb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb outp outn |
| int2 | vdd vss inp inn vcmi vcmo ib ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb outp outn |
| ffsum | inp inn tp tn x1p x1n x2p x2n vcm vcmo vcmi ein einb es esb ex exb ph1d ph1db en enb ph2d ph2b rst vdd vss outp outn |
| pelsupplymod | VDD VSS INP INN VREFP VREFN VCM IBIAS CLK RST TEST TSEL DOUT |

int1: Cs1 = 1.1 pF (4 units of 0.275 pF), Ci1 = 4.4 pF (16 units) per side, bottom-plate sampling on
ph1d from INP/INN (ein) or the test level (es straight, ex crossed), DAC on Cs1's bottom plate on da / db
(VREFP and VREFN), top plate to vcmi on ph1 and to the virtual ground on ph2; rst holds the virtual
grounds at vcmi and shorts the outputs together, so Ci1 starts empty of differential charge.
int1 is drawn (layout/int1.tcl, OTA1 from layout/ota1.tcl as its subcell); every bench simulates its
extraction with the fingers merged, so spice/int1.spice carries no wire loads and serves LVS.
int2: Cs2 = 0.275 pF, Ci2 = 0.69 pF per side; samples x1 on ph1d, bottom plate to vcmo on ph2d.
ffsum: Cu = 25 fF, C1 = 200 fF, C2 = 250 fF per side, sampled on ph1d; on en the summing node resets
to vcmi, the u plates to VCM and the x1, x2 plates to vcmo; rst also holds the summing node at vcmi,
and it is reset in the 2 ns between ph2's and ph2d's falling edges whatever the comparator did, so a
node left outside the comparator's input range (it has no other DC path) cannot stop the loop.

## Self-test logic (rtl/selftest.sv)

| port | direction | function |
|---|---|---|
| clk | in | the modulator's CLK |
| rst_n | in | asynchronous reset, active low |
| test_en, test_sel | in | tester pins, asynchronous to clk, two-flop synchronised |
| dout | in | DOUT, sampled on clk's rising edge (valid 20 ns after CLK falls, so no synchroniser) |
| tm_en, tm_sel | out | drive TEST and TSEL (the synchronised tester pins) |
| mod_rst | out | drives RST |
| test_pass | out | high once the last measurement's count lies inside the selected level's window |

- mod_rst is high while rst_n is low (through a gate, so it needs no clock) and for 6 cycles after
  rst_n rises in normal mode, 9 in test mode (the release is retimed by two flops). The rule is at
  least 4, whatever test_en is.
- Entry to test mode, and every synchronised change of test_sel in test mode, clears test_pass and
  restarts the measurement: mod_rst for 4 cycles, 64 settling cycles, then the ones of dout are counted
  over 4096 cycles. test_pass is set one cycle after the last counted cycle when the count is inside
  the window, and holds until the next restart. Leaving test mode clears it.
- tm_sel = 0 selects +0.5 FS (3072 ones ideally), tm_sel = 1 selects -0.5 FS (1024). The transistor
  bench mod_test holds the modulator to this polarity.

### Window

The window is 3072 +- 20 and 1024 +- 20 ones (parameter WINDOW_HALF_WIDTH), inclusive. One count of
4096 is 2/4096 = 0.49 mFS. The terms that move a good part's count, at their worst over the sign-off
corners, are read from the whole sign-off run of 2026-12-25 (commit 44236a4, with the test levels
through transmission gates: ota1_offset on the extracted OTA1, tdiv_op on the schematic) and from
`make sweeps` at commit 271d93d (mod_test, schematic with OTA1, int1 and the comparator extracted):

| term | source | size | counts |
|---|---|---|---|
| OTA1 offset at 3 sigma | ota1_offset, sigma 0.377 mV at ss_hot (30 samples) | 1.13 mV = 2.3 mFS | 4.6 |
| loaded divider | mod_test tap_err_pct, -0.80 % at ss_hot, TSEL = 1 (ffsum's u plates reset to VCM and draw about 18 nA from the taps) | 4.0 mFS | 8.2 |
| divider mismatch | tdiv_ratio_mismatch, worst of 30 samples 0.124 % | 0.62 mFS | 1.3 |
| count end effects | sum(u - v) over the count is the change of x1/(k1 Vref), with x1 <= 0.23 V | 3.7 FS-cycles | 1.8 |
| margin | | | 4 |
| total | | | 19.9 |

The half-width of 20 holds these with 0.1 count to spare beyond the margin of 4. Before the test
levels went through transmission gates the loaded divider read -0.63 % at worst (17.9 counts in all). The noise of a 4096-cycle count is below 0.1
count (kT/C of Cs1 at 110 C, averaged over the count), the comparator's offset is shaped by the loop and
moves no count, and a tap taken one unit off moves its level by 1/8 FS, 256 counts, far outside. The
selftest bench checks the window at every corner with the model's bitstreams at the simulated divider
level and OTA1 offsets of 0 and +-3 sigma. Its divider is simulated unloaded, so the load term above
is carried by the analysis and by mod_test, which measures the loaded ratio on transistors.
