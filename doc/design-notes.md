# Design notes

We keep here each failure met in the design, with its cause and its fix, and the measurements behind
the choices that the schematics alone do not explain. Figures are from the schematic (ngspice, IHP
SG13G2 models, estimated wire loads) unless an entry says otherwise.

## ota1, ota2
- A wide single-finger PMOS (100 x 0.5 um, ng = 1) showed Vsg 0.705 V at 15 uA (ss_cold) where the same
  width in 10 fingers showed 0.434 V (single-device deck, kit model). Fix: every device in fingers of
  5 um or less.
- A passive SC CMFB cannot drive the first stage: any first-stage control reaches the output through two
  inversions, so the common-mode loop is positive. Fix: the CMFB node ctrl drives the output sources M5.
- With M5 controlled alone the first stage's common mode floated (tail and loads both current sources).
  Fix: the loads' gate comes from a replica of M5 (M5r into the diode Md).
- With the whole load on that replica the common-mode loop had 40-46 deg PM and a 0.4 V differential
  step rang the output common mode at 10 MHz for over 300 ns. Fix: 3/4 of the load on a fixed bias, 1/4
  on the replica: common-mode PM 101-108 deg, differential figures unchanged.
- A mirror of unequal finger widths (2.08 um against 6.25 um) gave 22 uA for 18 uA; the first stage lost
  its bias (PM 29 deg). Fix: mirrors of whole fingers of one width.
- Loads at L = 7-10 um (for 1/f) left saturation at ss_hot (gain 47-53 dB). Fix: L = 5 um, 125 um2 a
  side, M2 sized to keep the first-stage output 64 mV above the loads' Vdsat at ss_hot.
- Reset: tying the outputs to vcmo in reset would dump up to 40 uA of output-stage imbalance into the
  vcmo tap. Fix: a reset amplifier, on only while rst, drives ctrl so that the outputs sit at vcmo and
  the CMFB caps keep their working charge at release.
- Flicker noise of the kit's PMOS is about 7 times what the plan's 50 um2 pair assumed: 50 um2 gives
  11 uV in band against the 6.9 uV budget (.noise estimate). Tried: 100 um2 a side (7.8 uV of 1/f at
  tt). Still a miss (9.6-12.0 uV in band in all): listed in signoff/pending.
- Bench ota1_ac: a 10 Mohm hold on ctrl in the transient leaked 29 nA and moved the output common mode
  22 mV; 1 Tohm lost the node to gate leakage in the AC operating point. Fix: open in the transient, held
  through 10 Mohm for AC at a value bisected to the transient's output common mode.
- CMFB switches (both OTAs), found in review: the transmission gates between the switched cap and
  ctrl or v(ib) (NMOS 0.3/0.3 um, PMOS 0.5/0.13 um) sit between the thresholds at ss_cold, 1.08 V:
  89 kohm at 0.6 V in a single-device sweep, 11 ns on the 0.12 pF cap, within a few per cent of the
  12 ns switch rule and outside it under mismatch. Fix: NMOS 0.5/0.5 um (its threshold is lower at
  L = 0.5 um) and PMOS 1/0.13 um: worst 33 kohm at 0.6 V in the same sweep. sw_ron now measures them
  with their caps (worst 5.1 ns at ss_cold, the output-side NMOS at 41 kohm).
- In-band noise of OTA1 against the budget (second look). The .noise estimate of 9.6-12.0 uV rms in
  band (folded, input-referred, worst ss_hot) is over the plan's 6.9 uV, because the kit's PMOS
  flicker noise is about 7 times what the plan assumed. We do not enlarge the pair a third time
  (100 um2 a side was tried and moved the figure from 11 to 7.8 uV of 1/f at tt, at the cost of
  input capacitance and bandwidth at ss_hot). The budget of "Architecture and budgets", section 4,
  shows that the miss does not bind the 74 dB row: with 12.0 uV the in-band error is kT/C 1.50e-10,
  quantization 9.6e-11, OTA1 1.44e-10 and the rest 1.8e-11 V2, 4.08e-10 V2 in all against a signal of
  0.03125 V2, so 78.8 dB at the worst corner (79.4 dB with 9.6 uV). That is 4.8 dB over the binding
  row and 0.8 dB over the 78 dB stretch row; the model's SNDR bench will carry the same terms.
- Bench ota1_ac: .noise with floating virtual grounds read the pair's gate-leakage shot noise, integrated
  on 5.5 pF, as 13 uV of 1/f^2 voltage noise. Fix: the virtual grounds are tied to vcmi for .noise (that
  current is charge the integrator takes in, not OTA voltage noise).
- Bench ota1_ac in both phases. The deck runs its AC pair a second time with the phase sources' dc
  values in ph1, Cs1's bottom plate opened (so Cs1 carries no current) and x1 loaded as in the
  modulator: int2's Cs2 through a kit NMOS of swnl2's size with its top plate to vcmi through one of
  swn's, and ffsum's C1 through one of swnl's onto a summing node of 11 more units and 30 fF. Those
  switches are held off in the transient and in the ph2 runs. Their off-state junctions, which the
  modulator has on x1 in ph2 too, moved the old OTA1's ph2 margin from 63.661 to 63.625 deg at tt.
  int1's own wiring on the virtual grounds (84 / 101 fF) is left out of both phases, which raises
  beta and so errs towards a lower margin. The post script (meas ota1_loop, and ota1_ac with the
  common-mode loop) prints pm_deg as the lower margin, pm_phase, both phases' margins and
  beta_fu_ph1_mhz; gain_db, fu_mhz, beta_fu_mhz and the noise stay the integration phase's, where
  the model closes OTA1's loop. The extra AC runs cost 0.2-0.7 s of CPU (6.0-6.3 s against
  5.6-5.8 s for the ph2-only deck at ss_hot, ngspice alone, twice each).
- The old OTA1 (M2 32/1, Rz 2.4 kohm, Cc 1.1 pF, extracted) in that bench, `signoff sim
  tools/crossings.toml ota1_ac --corner C`. The sampling phase sets the margin everywhere and misses
  55 deg at five of the six corners, worse than the design review's estimate:

  | corner | pm_ph1_deg | pm_ph2_deg | gain_db |
  |---|---|---|---|
  | tt | 51.2 | 63.6 | 61.6 |
  | ss_hot | 50.8 | 60.8 | 59.3 |
  | ss_cold | 59.2 | 70.0 | 62.7 |
  | ff_cold | 49.2 | 63.1 | 62.6 |
  | ff_hot_lv | 44.0 | 55.2 | 52.7 |
  | ff_hot_hv | 43.5 | 55.7 | 53.0 |

- The gain lost when fast and hot is the first stage's, not the output stage's. At ff, 1.08 V, 110 C
  (operating point of the same deck, schematic) n1 sits at M2's Vgs of 0.216 V, below the loads'
  Vdsat of 0.232 V, so M3's gds is 14.1 uS against 5.5 uS at tt. In the output stage M2's gds
  (24 uS, 0.18 V over its Vdsat at the 0.35 V output) is seven to nine times M5's (2.7-3.4 uS). M5
  and M5r at L = 1 um with their width doubled (replica ratio kept) gave 0.45 dB at ff_hot_hv and left
  ctrl with four times the gate area (a run of the kind described below), so that change was not
  kept.
- Fix, kept. M2 goes to 24/1.35 um in six fingers, the gate area of 32/1 at 0.56 of its W/L, so n1
  rises by 33 mV (0.25-0.38 V over the corners) and M2's gds falls by a quarter. The Miller zero is
  placed near the output pole with Rz at 4.85 kohm (two rppd units of 0.5 x 4.5 um in series), and
  Cc goes to 1.54 pF (two 18.9 x 27 um plates), so that the integration phase crosses no higher
  than before at ss_hot (31.0 against 32.8 MHz) and the folded noise does not rise there. The
  sizes were chosen from runs of signoff's ota1_ac decks with the changed devices in the old
  extraction (outside signoff). In those runs Rz alone at 3.7 kohm gave 54.8-67.2 deg in ph1 with the
  gain unchanged, loads 1.5 times wider gave 2.4 dB with 1.4 % more white noise at ss_hot, and M2 at
  16/2 with the old Rz gave 57 dB with 16-42 deg of margin, so none of them was kept alone.
- The new OTA1, extracted, `signoff run signoff/ota1.toml` (ff_hot_lv and ff_hot_hv are corners of
  that configuration now) and `signoff sim signoff/pelsupplymod.toml ota1_ac --corner C` for the
  common-mode loop. Noise figures are .noise estimates:

  | corner | gain_db | pm_ph1_deg | pm_ph2_deg | beta_fu_mhz (ph2) | cm_pm_deg | idd_ua | white nV/rtHz | in-band uV |
  |---|---|---|---|---|---|---|---|---|
  | tt | 61.95 | 67.96 | 83.86 | 51.6 | 120.4 | 143.7 | 9.29 | 10.79 |
  | ss_hot | 59.82 | 72.95 | 83.45 | 31.0 | 124.3 | 143.4 | 11.90 | 11.93 |
  | ss_cold | 62.91 | 64.43 | 79.58 | 72.9 | 124.7 | 131.6 | 8.05 | 10.57 |
  | ff_cold | 62.75 | 61.64 | 78.62 | 73.3 | 116.6 | 147.5 | 7.80 | 10.08 |
  | ff_hot_lv | 57.23 | 63.94 | 73.63 | 32.6 | (117.1) | 150.8 | 11.74 | 11.49 |
  | ff_hot_hv | 57.56 | 63.27 | 74.41 | 33.8 | (117.9) | 154.7 | 11.63 | 11.52 |

  Before, at the four sign-off corners, the white density was 7.72-11.75 nV/rtHz and the in-band
  figure 9.57-11.98 uV (worst ss_hot). The white density is about 1 % higher at every corner, mostly
  from M2's lower gm (M2 alone gave 11.82 against 11.75 nV/rtHz at ss_hot in the runs above). The
  in-band figure at ss_hot is lower, but at the cold corners it
  is higher (9.62 to 10.57 uV at ss_cold), because the zero lifts the crossing there (beta fu 50 to
  73 MHz). model_sndr (`signoff sim signoff/pelsupplymod.toml model_sndr`, model with extracted
  OTA1 and int1) gives 79.97 dB at ss_hot, 80.35 dB at tt and 80.91 dB at ss_cold, against 79.2 dB at
  ss_hot in the whole sign-off of 726455d.
- The common-mode loop at the fast hot corners. Its two-port's low-frequency end (1 kHz) lies inside
  the open loop's right-half-plane pole, which the floating virtual grounds and leakage set, and
  there the phase reads 110-116 deg, so cm_phase_margin refuses the data. The old OTA1 had that pole
  below 1 kHz. Swept from 0.01 Hz (a copy of the deck whose common-mode runs start there), the loop is positive below 1 Hz, turns
  through 180 deg between 10 and 30 kHz, and crosses unity at 6.2-6.4 MHz. Read from 20 kHz up, as
  cm_phase_margin reads a loop that is negative at low frequency, that is 117.1-117.9 deg, the figures
  in brackets above. ota1_cm_pm stays a row at the sign-off corners, where the reading is
  clean. signoff/ota1.toml, which holds only the differential rows, uses meas ota1_loop. A first
  version of the bench also read the common-mode loop in ph1 (Cs between output and ctrl), which gave
  99-106 deg with the old OTA1 at the four corners and the same refusal at ff_hot_hv, so it was
  dropped.
- Other figures with the new OTA1: ota1_offset sigma 0.354 mV over 30 samples at tt (`signoff sim
  signoff/pelsupplymod.toml ota1_offset --corner tt --samples 30`, extracted); model_mc ran three
  samples at ss_hot with ota1_mc (4.3-4.7 s of CPU a sample, sndr_ok 1). M5, M5r, the reset amplifier
  and the CMFB caps' values are unchanged, so ctrl drives the gate area it drove before; cm_pm_deg
  is 116.6-124.7 deg at the sign-off corners against 95.6-101.4 deg in the whole sign-off of 726455d.

## bias
- First cut (mirror 8/1 um, cascode 8/0.5 um, near weak inversion): ib1 rose 2 % from 0.3 V to 1.05 V at
  the pin. Cause: DIBL of the mirror at Vds 0.15 V and little gain in the short cascode. Fix: mirror
  L = 2 um, cascode L = 1 um: 9.96-10.2 uA over 0.3-1.05 V at every corner.

## tdiv
- First cut (rppd units 1/56 um): 30 fixed-seed mismatch samples at tt gave ratio errors up to 0.26 %
  (limit 0.2 %; the row itself runs without mismatch, where equal units read 2e-9 %). Fix: 2/112 um
  units (4x the area): worst of 30 samples 0.12 %.

## swboot
- The bootstrapped switch loads its driven side: each turn-on lifts the boost cap's parasitics and the
  gate network by the input level, drawing 20-40 fC a cycle from it. Fed from tdiv's taps (Thevenin
  about 22 kohm) this pulls both taps down 2-4 mV and moves their difference by about 0.1 % of the
  ratio. Kept (it is the circuit's own); it belongs in the self-test window, and nothing may stand in
  series between tdiv and the switch. The test levels now go through transmission gates (swt10,
  "simulation", idle devices), so the taps see Cs1's own charge and the gates' junctions only, and
  the bootstrapped switches serve INP and INN alone.
- Guard-free modulator runs stopped where the input switches turn on (see "simulation"). The old gate
  network switched in about 0.2 ns, inside one of the 0.4-1 ns steps that ngspice takes across the
  ph1 edge, and its gate drive was a latch: MX2 and MX3 drove x as the inverse of g, and x drove MTG
  back onto g. When such a step was rejected, the retry started from the rejected iterate with x and g
  at mid-swing, and the next Newton update put g at +985 V and x at -910 V. Fix: x follows en alone
  (MX1 to c, MX2 to VDD, both gated by en, MX3 removed), and the devices of the bootstrap loop (MCA,
  MTG, MT0) and MX1 are 0.8 um long, so that the gate needs about 3 ns to turn on. MC0 is 0.5 um long
  so that c falls only after g at turn-off. MGC and MG0 stay at minimum length, because they are
  outside the loop, and the turn-off stays short. The cell has 9 MOS instead of 10, so int1 has 6 fewer.
- A first attempt discharged g into c through an NMOS gated by x (in place of MGC and MG0) and made every
  device but MS 1 um long. Not kept: at a = 0.8 V that device had only 0.28 V of gate drive at ss_cold,
  the turn-off took 1.0-1.6 ns, and the switch drew 100-138 fC a cycle from its input.
- Figures of the switch before and after (sw_ron at ss_cold on the schematic, except the last three
  rows, which come from the extracted int1 in a guard-free mod_dc copy at ss_cold, u = +0.5):

  | figure | old network | new network |
  |---|---|---|
  | Ron over 0.3-0.8 V | 0.53-0.65 kohm | 0.56-0.70 kohm |
  | Ron x Cs1 (ronc_boot_ns) | 0.71 ns | 0.77 ns |
  | Vgs at a = 0.8 V | 1.010 V | 0.989 V |
  | charge injected onto b at 0.425 / 0.675 V | -1.97 / -2.24 fC | -1.92 / -2.19 fC |
  | charge drawn from a a cycle at 0.425 / 0.675 V | 19.5 / 22.7 fC | 27.6 / 31.7 fC |
  | off-state feedthrough at 5.12 MHz | -139.6 dB | -139.6 dB |
  | current into b with a = 0.8 V, b = 0.3 V, 200-290 ns | 0.14 pA | 0.81 pA |
  | Vgs at the end of ph1d (extracted) | 0.91 V | 0.94 V |
  | ein rising to 90 % of that Vgs (extracted) | 1.2-1.4 ns | 3.0 ns |
  | ein falling to g < a + 0.3 V (extracted) | 0.70 ns | 0.76 ns |

  The switch is off 3.9 ns before ph2d rises. switch_ronc stays at 5.06 ns (set by the CMFB switch) and
  int1_path_ron at 1.83 kohm. Every device pair stays within VDD after the first ns of a phase, except
  MGC and MTG by up to 0.09 V while g rises (first 2.5 ns, swboot alone, ss_cold, a = 0.8 V); the old
  network had MGC at 1.20 V 1.2 ns into the phase. int1_settling on the extraction (with the old OTA1)
  is 0.0133 % at ss_hot and 0.0008 % at ss_cold (`signoff run signoff/int1.toml`), as before, because
  the switch is not in the integration path. The extra charge is drawn from INP and INN only, since
  the test levels no longer pass through this cell.

## comp
- The comparator's reset kick moved the floating summing node's common mode to 0.18-0.22 V at the
  strobe (8/0.4 um pair, 475 fF node). Cause: the pair's gate capacitance sees its tail and drains fall
  in reset while the node floats. Fix: 15 fF cap_cmim from each input to clkb (which rises in reset) and
  a 4/0.3 um pair: 0.246-0.256 V.
- Offset sigma about 5.5 mV (8 samples) with a strong tail (2/0.13 um): the pair ran at about 0.5 V
  overdrive, so the cross-coupled PMOS counted 0.6x at the input. Fix: weak tail 0.5/1 um (the pair at
  low overdrive), latch devices 2/0.5 and 2/0.4 um: they count 0.2x; sigma 3.2 mV over 30 samples.
- Differential kick 1.3-2.6 mV while the latch splits: the winning side's drain droops into its output
  node and couples through the input device's Cgd in triode. Fix: 6 fF cap_cmim cross-coupled (inp to
  x2, inn to x1): kick <= 0.28 mV at every corner.
- A longer input device (4/0.8 um, the area of 8/0.4) made that kick worse (4.6-5.7 mV): the kick follows
  the channel charge, not the overlap. Fix: keep the pair short (L = 0.3 um).

- ready was NAND(spb, snb): at ss_hot, with 1 mV in, the slow regeneration left q = qb = 1 for 2.96 ns
  (comp_res through ffsum), while ready and ph2d were already high, so dacgate could close both DAC
  switches of a side at once (VREFP to VREFN through Cs1's bottom plate, DR-2). Fix: ready =
  NOT(spb.snb + q.qb), an AOI22: it rises only once the latch has settled. qqb_ns is 0 at every corner.

- The comparator is drawn (layout/comp.tcl) with the sizes above. Its wiring puts 19.9 / 19.5 fF
  on sp / sn, 21.1 / 21.2 fF on x1 / x2 and 29.3 / 25.8 fF on q / qb (q carries the DOUT buffer's
  input), so comp_res on the extraction reads 17.26 ns at ss_hot, 15.28 ns at ss_cold and 10.25 ns at
  tt (ss_hot and ss_cold from `signoff run signoff/comp.toml`, tt from `signoff sim`; 7.15, 6.18 and
  4.57 ns on the schematic), q = qb for 0 ns. The
  2.4 times longer decision is the wiring on the four StrongARM nodes, which roughly doubles their
  capacitance; it has not been split from any systematic offset of the drawn pair.
- The same wiring is what lets the comparator converge without the time-step guard. Guard-free, with
  trtol 20 as in the modulator decks and the input bisected to the trip point (comp_trip on its
  pins, 90 mismatch draws at tt, `signoff sim` on a scratch configuration), the schematic comparator stopped in 5 draws, 3.3 to 4.5 ns into the
  judged decision, and in 2 draws with 15 fF added on sp and sn. The drawn comparator stopped in
  none of 90 draws at tt and 60 at ss_hot, and comp_offset through ffsum ran all 30 draws at tt and
  at ss_hot guard-free (extracted comparator). A schematic copy with 30 fF on sp and sn, the reset devices on a delayed
  clock (so that the tail is off before the reset starts) and the gates after the latch at
  L = 0.5 um also ended all 90 draws but resolved in 14.15 ns at ss_hot on the schematic, which the
  drawn wiring would push past 20 ns, so the drawn comparator keeps the sizes above. In the whole
  modulator the comparator can still start a stop without the guard when it decides a near-zero
  input slowly (section "simulation").

## ffsum
- First top-level run: the summing node, floating in the operating point, sat at 0.88 V, above the
  PMOS comparator's input range. The comparator never decided, so ready and en never rose, so the node
  was never reset: the loop was locked (DOUT stuck at 0, x1 frozen). Cause: the node's only DC path was
  the en switch, which waits for a decision. Fix: rst also holds the node at vcmi, and a series pair of
  switches on ph2d and ph2b resets it in the 2 ns after ph2 falls whatever the comparator did.

## clkgen
- The first non-overlap RC (rppd 90 um) left a 2.28 ns gap at ff_cold, 0.28 ns over the 2 ns floor
  only by luck of the corner. Fix: rppd 100 um (52 kohm) with 75 fF: 2.52 ns at ff_cold, 4.34 ns at
  ss_cold.

## simulation
- The whole modulator stopped with "timestep too small" at the supply node in about 1 run in 100
  cycles at tt, 5-6 ns after a rising CLK edge, in the quiet gap just before ph1 rises, where ngspice
  had grown its step to about 1 ns. Not cured by gmin, rshunt, itl4, KLU, trap, tmax = 1 ns, ideal
  resistors in place of rppd or an ideal switch in place of swboot; cured by a stiff supply, which the
  benches may not use. First fix: two bench-only pulse sources putting time-step breakpoints 3-6 ns
  after each rising CLK edge and 2-5 ns after each falling one. Four 221-cycle tt runs then ended
  cleanly, but the next whole sign-off still lost 7 modulator runs at ss_cold, ss_hot and ff_cold, always
  at the ph1 edge: 4.4 ns after the rising CLK edge at ff_cold, 6.9-7.3 ns at ss_cold and ss_hot, just
  outside the guarded window. With ngspice's ngdebug set, every Newton iteration at that instant
  reported "node nvdds is nan", at every step down to 2.5e-21 s: once the solution held a NaN no
  smaller step recovered it. The step before had grown to 0.25-0.5 ns on the slow RC ramp of clkgen's
  non-overlap delay (fb2 falling). Not cured by rshunt = 1e12, itl4 = 100, trap, trtol = 3, moving the
  supply ammeter ahead of the decoupling, or a 0.5 ns step limit (each only moved the failure); reltol
  1e-4 ran 100 ff_cold cycles but had failed at tt before. Second fix: breakpoints every 0.25 ns from 2
  to 9.75 ns after each rising CLK edge. The four failed runs repeated with it ended cleanly, but the
  next whole sign-off lost mod_agree at tt (4.2 ns after a falling CLK edge, the comparator's decision),
  mod_dc at ss_hot (6.5 ns after a falling edge, ph2 rising) and 2 of 30 comp_offset samples (the
  comparator alone, 3.3 ns after its clock rose, while its outputs regenerated): the same NaN wherever a
  fast edge followed a quiet stretch. comp_res, which runs at a 0.2 ns step limit, never failed; a
  0.25 ns limit on the whole modulator run cost up to 3 times the CPU time. Fix: breakpoints every
  0.25 ns for 10 ns after both CLK edges (one PWL source repeating each period, in benches/mod_pins.inc
  and the comparator's offset deck): after each one ngspice steps 0.025 ns and grows from there; a 20-cycle
  tt run took the same CPU time as with the first guard, and every run of the whole sign-off of
  2026-12-23 (38 modulator runs, 30 comparator samples) ended cleanly.
- The bench mod_agree gave no power in the first CI run: ngspice's `write` names a vector that `let`
  copied from a branch current i(name), and the measurement looked only for name and v(name). Fix:
  meas.core.column takes i(name) too, with a test of the three spellings.
- The main job (`make`) stopped after its mod_agree run because signoff sim reported the row
  model_agreement as not measured (its model is not built yet) and the job took any unmeasured row as
  a failed run. Fix: tools/main_job.py names the rows whose part is not built (NOT_BUILT) and stops on
  any other unmeasured row, a simulator error or a missing bench line.
- Cost before this round: about 4.4 s of CPU a clock cycle at reltol 1e-4, 3.1 s at 3e-4 (221-cycle
  tt mod_dc runs with few others beside them), against the plan's 0.7 s budget (DR-11).
- Cost, measured again (rusage all, mod_dc at tt, u = +0.5, 20.9 cycles, schematic, one run alone):
  84.6 s, 4.05 s a cycle, 2490 Newton iterations, 660 accepted and 74 rejected time points a cycle,
  1.6-1.8 ms an iteration for 386 PSP devices, 88 % of it device evaluation. The points cluster in the
  12 ns after each CLK edge (about 120 and 145 points) and the rest is the 2 ns TMAX of the quiet
  phases. Iterations a cycle in 21-cycle runs, each against that baseline:

  | change (diagnosis or attempt) | iterations a cycle | kept |
  |---|---|---|
  | time-step guard removed | 2230 | no: NaN stops in the whole sign-off |
  | clkgen replaced by ideal phase sources (diagnosis only) | 1477 | - |
  | clkgen's RC ramps four times faster (diagnosis, gap 0.8 ns) | 1800 | - |
  | Schmitt receivers on the RC nodes (clkgen alone, 1770 before) | 2730 | no |
  | non-overlap delay from six inverters with a quarter of the RC (clkgen alone) | 1925 | no |
  | reltol 1e-3 | 2000 | no: not compared with the reference, and 1e-3 had stopped runs before |
  | trtol 20 | 2110 | yes |
  | trtol 20, chgtol 1e-13, vntol 1e-5, abstol 1e-10 | 1690 | no |
  | the same, guard removed | NaN stop after 2.5 cycles | no |
  | rshunt 1e10 or gmin 1e-10, guard removed | NaN stop within a cycle | no |
  | breakpoints every 0.5 ns, trtol 20, chgtol 1e-13, TMAX 5 ns | 1280 | no: NaN stop at cycle 57 of 221 |
  | guard as before, trtol 20, chgtol 1e-13, TMAX 5 ns (221 cycles) | 1637 | no: held x2 off by 3-4 mV, bitstream apart from cycle 88 |
  | a windowed 400 MHz sine on a bench capacitor in place of the breakpoints | 1207 | no: step up to 0.34 ns in the windows, robustness not shown |
  | guard as before, trtol 20, TMAX 5 ns (first 100 cycles) | 1964 | yes |

  The clock generator's edges and ramps are about a third of the iterations; a clock generator of
  gate delays alone costs more, so the RC design stays. Without the guard, a 1 mohm supply in place of
  the bench's 1 ohm ran 21 cycles with no NaN, which the benches may not use; ideal resistors or
  capacitors in place of rppd and cap_cmim stopped as before.
  Against a reltol 1e-4 run of the same circuit the kept setting gave the same bitstream over its
  first 100 cycles with the held x1 within 121 uV (0.08 % of its 161 mV peak) and x2 within 425 uV;
  the previous setting gave 127 uV and 354 uV. Over the whole 221 cycles at tt the kept setting gave
  the same bitstream as the reference, x1 within 121 uV (0.07 % of its peak), with 1950 iterations a
  cycle. At ss_cold its bitstream leaves the reference's at cycle 123, with x1 within 298 uV (0.23 %)
  and x2 within 1.8 mV before it; the previous setting leaves it at cycle 167, with 324 uV and 1.0 mV.
  The mean over the 200 counted cycles is the same in all three (0.750). So at ss_cold the check of
  the same bitstream and 0.1 % is met by neither setting: the reltol 1e-4 run is not exact enough to
  judge there, and we keep trtol 20 on the strength of tt and the equal means.
- Idle devices, first step. About 90 of the 386 devices (the test-level switches, the OTAs' reset
  amplifiers, the test gating in selgate) do not switch in normal mode but are evaluated at every
  Newton iteration. The four test-level bootstrapped switches in int1 (40 devices and four 0.3 pF
  boost caps) are now long-channel transmission gates, swt10 (NMOS 5/0.5 um, PMOS 10/0.5 um), because
  the test levels are fixed taps at 0.425 and 0.675 V that need 0.03 FS and not the signal path's
  0.1 % settling. The merged int1 extraction went from 107 to 75 devices. swt10's worst Ron x Cs1 is
  3.24 ns at ss_cold (sw_ron, schematic), against 12 ns. With the whole modulator on its schematic at
  tt (`signoff sim ... mod_test --schematic`), test_levels reads 0.01 FS at TSEL = 0 and at TSEL = 1,
  and the loaded divider's tap difference -0.55 %. The reset amplifiers stay, because start-up within
  20 cycles and the recovery from a charged Ci1 rely on them, and so does selgate's gating, because
  the gates need es, ex and their complements as the bootstrapped switches did. The change was
  reviewed as an architecture change (design review, TM-1 and TM-2).
- The whole sign-off of 44236a4 (2026-12-25) with the transmission gates: test_levels reads 0.01-0.02 FS
  at every corner, startup 0 cycles, recovery 14 cycles, selftest 1 at every corner. The loaded
  divider (mod_test's tap_err_pct) reads -0.32 to -0.36 % at TSEL = 0, as before, but -0.48 to
  -0.76 % at TSEL = 1 (worst ss_cold), against -0.48 to -0.63 % with the bootstrapped switches. The
  self-test window still holds it (block notes, "Window": 19.5 of 20 counts). The cause of the larger
  TSEL = 1 figure has not been found yet; at TSEL = 1 each side samples the other side's tap, so the
  gates that carry tn (NMOS side) and tp (PMOS side) swap, and their charge is the first place to look.
- PSP 103 compiled from the kit's Verilog-A by openvaf-r -O3 for x86-64-v3 (`make osdi`, which
  stops where the CPU lacks an x86-64-v3 flag or openvaf-r is missing) cannot be simulated through
  signoff. Its start-up file loads every .osdi of the kit first and the configuration's `osdi` and
  `init` lines after them, and ngspice binds the model cards to the first PSP103VA it loaded. A second
  load of the same module is accepted without a message and never used: a copy with doubled channel
  current gave the kit's drain current when loaded after the kit's copy, and twice that when loaded
  before it, and named in the configuration's `osdi` it left every figure of ota1_ac at tt as it was.
  We measured it outside signoff, on signoff's own deck of a 60-cycle mod_dc copy (tt,
  u = 0.5, int1 extracted) run by ngspice with signoff's start-up file, once as written and once with
  the new build loaded ahead of the kit's. The two runs of a pair ran at once on the shared machine:

  | pair | PSP 103 | iterations a cycle | points a cycle | load ms an iteration | CPU s a cycle |
  |---|---|---|---|---|---|
  | 1 | kit | 1846 | 509 | 2.43 | 5.42 |
  | 1 | x86-64-v3 | 1846 | 510 | 2.34 | 5.24 |
  | 2 | kit | 1846 | 509 | 2.75 | 6.15 |
  | 2 | x86-64-v3 | 1846 | 510 | 2.79 | 6.29 |
  | 3 | kit | 1846 | 509 | 2.51 | 5.59 |
  | 3 | x86-64-v3 | 1846 | 510 | 2.30 | 5.11 |

  The bitstream is the same in every cycle, the held x1 (1 ns before ph1 falls) within 125 nV (peak
  159 mV) and x2 within 0.93 uV. OTA1's AC figures agree to six digits (ota1_ac on the extraction:
  61.6283 dB and 63.661 deg at tt, 59.3325 dB and 60.785 deg at ss_hot). The new build saves 3 % on
  average, against a spread of -9 to +2 % between pairs, so the benches keep the kit's psp103.osdi.
  r3_cmc was not compiled, because the same binding applies to it and rppd is a small part of the load.

- `make sndr-long`, first run (4118 cycles at tt, sources of 6b8b522): ngspice stopped with "Timestep
  too small" at nvdds at 410.172 us, 6.4 ns after the rising CLK edge of cycle 2100, after about 2.3
  hours of CPU. Cause: the same time-step failure that the 0.25 ns breakpoint guard was added against,
  here inside the guard's 10 ns window, so the guard makes it rare (no 221- or 533-cycle run has
  stopped since) but does not remove it; over 4118 cycles it came once. Not fixed yet. Next to try:
  the long run split into restartable segments (a `.ic` of every state node from the previous
  segment's end), so that a stop costs one segment, and the failing instant rerun alone at reltol 1e-4
  to find the device that drives the NaN.

- Cause of the NaN stops, found with an instrumented copy of the kit's PSP 103 (compiled outside the
  project, printing every instance with a terminal beyond 20 V or a non-finite current or charge). In
  a failing step one Newton solve puts a handful of nodes hundreds of volts off the rails, two or
  three iterations later they reach 1e6 V, and the next solve is NaN everywhere. No device term goes
  NaN at a normal bias, so trapping invalid operations could not find it. The runaway starts where a
  positive-feedback stage switches inside one step of 0.25-0.5 ns: the comparator (its latch on sp and
  sn and the gates after it, q, qb, ready, doutb, dout, about 20 ps a stage) while it regenerates or
  resets, and int1's bootstrapped input switches (xin_p, xin_n, the gate network g, t, x, c) at
  turn-on. The kit's PSP has no $limit, so nothing bounds the update. After a failed step ngspice
  starts the smaller step from the last, diverged iterate, because the OSDI devices are evaluated at
  the previous solution vector and not at a prediction, so every smaller step fails too. The node named
  in the message is only the first one checked.
- No change outside the drawn blocks removed it, so both guards stay. The attempts below are
  guard-free runs. The comparator alone ran comp_offset's deck with a +-1.5 mV ramp (one strobe per
  0.02 mV step, 300 strobes), no mismatch, at tt, ss_hot and ff_cold, the ramp shifted by 0, +0.37 and
  -0.61 mV. The whole modulator ran 60-cycle copies of mod_dc at u = +0.5 (63 cycles counted with the
  reset, schematic but for the extracted OTA1 and int1, about 8 ngspice runs on the machine).

  | comparator variant | runs stopped |
  |---|---|
  | as drawn | 6 of 9 |
  | 20 fF on q, qb, doutb and ready | 1 of 3 |
  | 60 fF on those and dout, 20 fF on spb, snb and the gate stacks | 1 of 2 |
  | kit antenna diodes (dantenna, dpantenna) on 16 inner nodes | 2 of 2, within 0.5 us |
  | SR latch at L = 0.5 um | 3 of 4 |
  | DOUT buffer at L = 0.5 um | 0 of 4 |
  | ready AOI22 at L = 0.5 um | 0 of 4 |
  | SR latch, ready and DOUT buffer at L = 0.5 um | 0 of 9 |
  | ready and DOUT buffer at L = 0.5 um | 0 of 3 |
  | as drawn, comp_offset at ss_hot, 30 mismatch samples | 10 of 30 |
  | ready and DOUT buffer at L = 0.5 um, the same 30 samples | 10 of 30 |

  | modulator change | corner | result | iterations, points a cycle | CPU a cycle |
  |---|---|---|---|---|
  | none | tt | stop at 6.27 us | - | - |
  | none | ss_hot | stop at 0.51 us | - | - |
  | none | ff_cold | stop at 0.99 us | - | - |
  | 20 fF on q, qb and ready, 2-5 fF inside the comparator | ss_hot, ff_cold | no stop in 15 cycles | - | - |
  | comparator's SR latch, ready and DOUT buffer at L = 0.5 um | tt | 63 cycles | 1451, 212 | 3.9 s |
  | the same | ss_hot | 63 cycles | 1240, 200 | 3.3 s |
  | the same | ff_cold | stop at 0.21 us, swboot turn-on | - | - |
  | the same, selgate's enable gates at L = 0.5 um | ff_cold | stop at 0.41 us | - | - |
  | the same, swboot's control devices at L = 0.5 um (int1 extraction edited) | ff_cold | 63 cycles | 1661, 223 | 4.7 s |

  Longer gates after the comparator's latch ended every run of the stress deck, but with mismatch
  comp_offset stopped in 10 of 30 samples with them as without them (other samples each time). The
  instrumented runs show sp and sn leaving the rails too, so the latch itself starts it as well. The
  swboot variant is one run on an edited extraction of the drawn int1. None of these was kept, and no
  run was compared with the reltol 1e-4 reference, because none ended every run. A lasting fix needs
  voltage limiting in the device model or a simulator that restarts a rejected step from the last
  accepted solution. Until then the step must stay short wherever these stages switch.
- Most of the guard's cost is ngspice's restart after each breakpoint: the first step after one is a
  tenth of the interval at first order, so each 0.25 ns interval takes about four points. A step
  limit without breakpoints was tried in its place: a sine on a 1 pF bench capacitor, switched on for
  the 10 ns after each CLK edge (a B-source of time, so no breakpoints), whose truncation error keeps
  the step short there. 60-cycle copies of mod_dc at u = +0.5 (`signoff sim`, six to eight runs on
  the machine), against 1845 iterations and 509 points a cycle with the breakpoints at tt:

  | sine | tt | ss_hot | ff_cold |
  |---|---|---|---|
  | 400 MHz | 1374 it, 243 pts | stop at 2.26 us (7.4 ns after a falling edge) | 1561 it, 262 pts |
  | 600 MHz | 1427 it, 264 pts | 1319 it, 246 pts | 1589 it, 288 pts |
  | 800 MHz | 1529 it, 294 pts | 1433 it, 282 pts | 1723 it, 317 pts |

  At most a quarter of the iterations go, and the 400 MHz window already stopped one run in three, so
  the margin of 600 MHz over the whole sign-off's 39 runs is not shown by three short runs. The
  breakpoints stay.
- Side by side on one machine (`simcost.sh` on commit b1043dd and on the sources with the swing row
  moved to mod_dc, both at once, 2026-12-24): 1845 iterations and 541 points a cycle in both,
  6.63 s and 6.11 s of CPU a cycle. The CPU a cycle is unchanged within the 20 % drift of this
  measurement, so the target of 0.6 of b1043dd is missed. What came down is the number of runs:
  int1_swing reads mod_dc's runs at +-0.8 FS, which main_tt shares at tt, so mod_swing's eight runs
  became six more of mod_dc and two 221-cycle runs are gone.
- The comparator's gates after its latch (NAND latch, ready AOI22, DOUT buffer) at L = 0.5 um, widths
  kept, with the modulator decks' guard after the falling CLK edge removed and the 10 ns after the
  rising edge kept. Not kept. Each of those edges took 0.2-0.5 ns (DOUT 10-90 %: 0.35 / 0.24 ns at
  tt, 0.48 / 0.35 ns at ss_hot) instead of about 20 ps; comp_res read 8.29 ns at ss_hot and 7.00 ns
  at ss_cold (7.15 and 6.18 ns with the short gates), 3.86-6.75 ns at the five crossings of tools/crossings.toml,
  q = qb for 0 ns everywhere (`signoff sim`, schematic). 221-cycle mod_dc runs (`signoff sim`,
  schematic but for the extracted OTA1 and int1, six to nine runs on the machine):

  | corner | u (FS) | result | iterations a cycle | points a cycle | CPU s a cycle |
  |---|---|---|---|---|---|
  | tt | +0.5, -0.8 | ended | 1610, 1596 | 367, 365 | 2.79, 2.72 |
  | ss_hot | +0.5, -0.5, -0.8 | ended | 1520, 1516, 1478 | 354, 354, 349 | 2.53, 2.49, 2.52 |
  | ss_cold | +0.5, -0.5, +0.8, -0.8 | ended | 1572, 1579, 1528, 1541 | 363, 363, 358, 359 | 2.56, 2.79, 2.61, 2.74 |
  | ff_cold | +0.5, -0.5, +0.8, -0.8 | ended | 1739, 1750, 1719, 1727 | 381, 382, 378, 379 | 2.96, 2.80, 2.98, 3.05 |
  | tt, mismatch draws 1-3 of dc_transfer_mismatch | +0.5 | draw 3 stopped at 40.74 us (cycle 208, about 4 ns after a falling CLK edge) | - | - | - |

  Without any guard the same circuit stopped at tt (u = +0.5, 13.49 us, cycle 69, 5.6 ns after a
  rising CLK edge, where int1's bootstrapped switches turn on and the comparator resets) and ran all
  221 cycles at ss_hot (u = +0.8, 1228 iterations and 197 points a cycle). Against a reltol 1e-4 run
  of the same circuit with the whole guard (tt, u = +0.5: 2294 iterations and 598 points a cycle),
  the reduced guard's bitstream left the reference's at cycle 90 with the held x1 within 185 uV
  (0.11 % of its 169 mV peak) and x2 within 2.1 mV before it, and the whole guard at reltol 3e-4 left
  it at cycle 52 with x1 within 120 uV (0.075 %); the mean over the 200 counted cycles was the same in
  all three (0.7562). Side by side (`simcost.sh` on commit b1043dd and on this change, both at once,
  the machine otherwise idle, 2026-12-24): 1598 against 1845 iterations and 417 against 541 points a
  cycle, 2.19 s against 2.50 s of CPU a cycle, a ratio of 0.88. The stop in a mismatch draw, which
  the whole sign-off runs, shows what comp_offset showed: with mismatch the latch itself still runs
  away at its decision, so the falling edge keeps its guard, and without that half the change saves
  nothing; the comparator keeps its short gates.

- Guard-free runs with the new input switch. We ran 60-cycle copies of mod_dc at u = +0.5 (`signoff
  sim` on a scratch configuration, the deck without vbrk, tran to 12.1288 us, int1 extracted, three
  runs at a time on the shared machine) at tt, ss_hot, ss_cold and ff_cold and in the three mismatch
  draws of dc_transfer_mismatch (tt). The comparator was a diagnosis copy: "diag" has the NAND latch,
  the ready AOI22 and the DOUT buffer at L = 0.5 um, widths kept; "diag2" has in addition the clock
  inverter, the four reset devices, the PMOS of the two skewed inverters and M5/M6 at L = 0.5 um. Per
  cycle figures are over 63 cycles. Every stop was "timestep too small" at node nvdds. The origin is
  the block whose nodes left the rails first and for good in the failing Newton attempt, read from a
  rerun of the same deck with a copy of the kit's PSP 103 that prints every instance with a terminal
  beyond -0.6..2.6 V (compiled outside the project, the same stop instants).

  | switch | comparator | run | result | origin of the stop | iterations, points a cycle | CPU s a cycle |
  |---|---|---|---|---|---|---|
  | old | diag | tt | ended | - | 1451, 212 | 2.52 |
  | old | diag | ss_hot | ended | - | 1239, 200 | 2.32 |
  | old | diag | ss_cold | ended | - | 1246, 205 | 2.37 |
  | old | diag | ff_cold | 209.5 ns, cycle 1, 4.23 ns after the rising edge | swboot (xin_n: x -1020 V, g +344 V) | - | - |
  | old | diag | tt draw 1 | ended | - | 1424, 212 | 2.50 |
  | old | diag | tt draw 2 | ended | - | 1393, 211 | 2.70 |
  | old | diag | tt draw 3 | 1187.5 ns, cycle 6, 5.57 ns after the rising edge | swboot (xin_p: g +985 V, x -910 V) | - | - |
  | new | diag | tt | ended | - | 1491, 215 | 2.63 |
  | new | diag | ss_hot | ended | - | 1242, 201 | 2.20 |
  | new | diag | ss_cold | ended | - | 1265, 208 | 2.25 |
  | new | diag | ff_cold | 600.4 ns, cycle 3, 4.44 ns after the rising edge | comparator (spb, n_lq, ready) | - | - |
  | new | diag | tt draw 1 | 503.2 ns, cycle 2, 4.93 ns after the falling edge | comparator (q, qb) | - | - |
  | new | diag | tt draw 2 | 1968.4 ns, cycle 10, 5.26 ns after the rising edge | comparator (sp, sn) | - | - |
  | new | diag | tt draw 3 | 991.8 ns, cycle 5, 5.28 ns after the rising edge | comparator (sp, sn) | - | - |
  | new | diag2 | tt | 2456.8 ns, cycle 12, 5.40 ns after the falling edge | comparator (q, qb) | - | - |
  | new | diag2 | ss_hot | ended | - | 1245, 204 | 2.39 |
  | new | diag2 | ss_cold | ended | - | 1265, 207 | 2.52 |
  | new | diag2 | ff_cold | ended | - | 1602, 223 | 3.02 |
  | new | diag2 | tt draw 1 | ended | - | 1456, 215 | 2.57 |
  | new | diag2 | tt draw 2 | ended | - | 1422, 215 | 2.33 |
  | new | diag2 | tt draw 3 | ended | - | 1407, 213 | 2.53 |
  | old | diag2 | tt | 6558.7 ns, cycle 33, 5.70 ns after the falling edge | comparator (dout, ready, qb) | - | - |
  | old | diag2 | ss_hot | ended | - | 1244, 203 | 2.41 |
  | old | diag2 | ss_cold | ended | - | 1239, 204 | 2.22 |
  | old | diag2 | ff_cold | ended | - | 1597, 220 | 2.65 |
  | old | diag2 | tt draw 1 | ended | - | 1430, 212 | 2.59 |
  | old | diag2 | tt draw 2 | ended | - | 1388, 212 | 2.26 |
  | old | diag2 | tt draw 3 | 6656.3 ns, cycle 34, 5.71 ns after the rising edge | swboot (xin_p: g -4210 V, t +2470 V) | - | - |
  | first attempt | diag | tt, ff_cold, draws 1-3 | stops 4.44-5.69 ns after the rising edge | comparator (sp, sn) in all five | - | - |
  | first attempt | diag | ss_hot, ss_cold | ended | - | 1202, 198 and 1240, 206 | 2.77, 2.56 |

- What the table shows. Every stop after the rising edge lies in the step that ngspice takes across
  the fall of clkgen's fb2 and the rise of ph1 (0.35-1 ns long, before ein rises at +6.9 ns at tt and
  +9.6 ns at ss_cold), not at the switch's own turn-on. In the three such stops of the old switch the
  idle switch's gate network ran away first (in draw 3 at tt a rejected step was retried from an
  iterate with x and g at mid-swing). In the five stops of the new switch its nodes stayed within
  3.2 V of the -0.6..2.6 V band until the comparator ran away, and the five stops of the first attempt
  also started in the comparator: the StrongARM core (sp, sn) and its skewed inverters at reset, and
  the SR latch at the decision. The diag comparator therefore does not remove the comparator's part,
  because its core and its reset stay fast, and diag2 removes it only at the reset. With diag2 the new
  switch ended 6 of 7 runs and the old one 5 of 7. The runs are too few to compare stop rates, which
  move with any change of the netlist.
- The same mechanism on swboot alone: a deck (not kept in the project) drives one switch through an RC
  ramp and inverters, so that ngspice grows its step before each edge as in the modulator, for 40
  cycles without a guard. Over 60 runs (four corners, five ramps, a = 0.3, 0.55 and 0.8 V), the old
  network stopped in 9 and took 744 iterations a cycle, and the new one stopped in none with 606. The
  old topology with every control device at 0.5 um stopped in 3 of 24, and with 1 um in none.
- Nothing was changed in the decks: the guard stays until the comparator is drawn again. With the
  guard, mod_dc at u = +0.5 (221 cycles, production comparator, `signoff sim`) gives:

  | corner | switch | err_fs | iterations, points a cycle | CPU s a cycle |
  |---|---|---|---|---|
  | tt | old | 0.01 FS | 1865, 515 | 3.22 |
  | tt | new | 0.01 FS | 1873, 516 | 3.05 |
  | ss_cold | old | 0.00 FS | 1846, 510 | 3.35 |
  | ss_cold | new | 0.01 FS | 1861, 514 | 3.45 |

  One step of the 200-cycle mean is 0.01 FS, so the ss_cold pair differs by one decision.
- Side by side after int1 was drawn again (`../shared/tools/simcost.sh . b1043dd` beside
  `../shared/tools/simcost.sh .` on commit 1099c1b, both at once, the machine otherwise idle,
  2026-12-25, twice). The guard is as before, so the iterations and points stay, and the load an
  iteration falls with the devices (386 to 352: the test-level transmission gates and swboot's
  nine devices):

  | pair | commit | iterations a cycle | points a cycle | load ms an iteration | CPU s a cycle |
  |---|---|---|---|---|---|
  | 1 | b1043dd | 1845 | 541 | 1.69 | 3.74 |
  | 1 | 1099c1b | 1839 | 540 | 1.42 | 3.23 |
  | 2 | b1043dd | 1845 | 541 | 1.76 | 3.88 |
  | 2 | 1099c1b | 1839 | 540 | 1.53 | 3.45 |

  The ratio is 0.86 and 0.89 of b1043dd's CPU a cycle (0.84 and 0.87 of the load an iteration),
  against 0.91 of the devices. The 0.6 of the budget needs the guard gone, which waits for the
  comparator.

- Guard-free runs with the comparator drawn. 60-cycle copies of mod_dc (`signoff sim` on scratch
  configurations, the deck without vbrk, tran to 12.1288 us, int1, OTA1 and the comparator extracted
  unless noted, 63 cycles with the reset, up to eight runs on the machine). A run set is u = +0.5 at
  tt, ss_hot, ss_cold and ff_cold and the three mismatch draws of dc_transfer_mismatch at tt unless
  noted. The origin is the block whose nodes left the -0.6..2.6 V band first in the failing Newton
  attempt, read as before from a rerun with the instrumented PSP 103.

  | comparator, clock generator, setting | runs | stopped | where and origin |
  |---|---|---|---|
  | schematic with 30 fF on sp and sn, delayed reset clock, gates after the latch at L = 0.5 um; production clkgen (4 corners with 3 draws each) | 16 | 4 | ff_cold draws 1-3, 4.3-4.4 ns after the rising CLK edge (ph1's rise): clkgen (n1, a1, fb2, ph1b) first; ss_cold, 7.3 ns after the falling edge (ph2's rise): clkgen (fb1, a2, d2) |
  | drawn; production clkgen | 7 | 1 | tt draw 1, 0.34 ns after the falling CLK edge: clkgen's input stage (clk_i, n1), then ph1 |
  | drawn; clkgen with 19 fF on d1, d2, fb1 and fb2 | 7 | 0 | - |
  | drawn; clkgen with those and 10 fF on clkb_i, clk_i, n1 and n2 | 7 | 0 | - |
  | the same, u = -0.8, -0.5, 0 and +0.8 at the four corners (stopped after 13 had ended) | 15 | 2 | ss_hot u = -0.5 and ss_cold u = +0.8, 122-125 ns, in the reset, 15-18 ns after the strobe: the comparator's DOUT buffer (doutb) while q resolved a near-zero input |
  | drawn; production clkgen; trtol 7 (the default) | 7 | 0 | 2043 iterations and 473 points a cycle at tt, against 1839 and 540 with the guard |

  Guard-free, the drawn comparator took 1516 iterations and 304 points a cycle at tt (95516 and
  19151 over 63 cycles), 0.82 of the guarded run's iterations. The clock generator's capacitors
  moved the non-overlap gap to 3.00 ns at ff_cold and 5.87 ns at ss_cold (2.52 and 4.34 ns before,
  clk_gap, schematic), so they would need shorter RC delays as well. The stops show that without
  the guard the run fails wherever a fast stage switches inside a step that grew long before it:
  clkgen's RC-timed edges and its input stage at a CLK edge, and the comparator's DOUT buffer after
  a slow decision. With the reset holding int1, int2 and the summing node, every strobe of the
  reset sees a near-zero input. A whole sign-off runs about 8000 modulator cycles, and these sets
  show a stop every few hundred, so the modulator decks keep the guard. comp_trip, whose comparator
  is clocked by a bench source and drives no clock generator, dropped it for one sign-off (section
  "CI time").

- The first whole sign-off with the comparator drawn (.ci/run on a clean clone of commit 1c76c51,
  stopped after 30 minutes) lost mod_dc at ss_cold, u = +0.5: "timestep too small" at 23.559 us,
  cycle 120, 14.8 ns after the falling CLK edge, past the guard's 10 ns. The instrumented rerun put
  the origin in the comparator's SR latch and output stage (n_lq, q, qb, doutb, ready) with
  dacgate's n_gb, as q resolved a slow decision. The drawn comparator takes up to 15-17 ns to
  decide 1 mV at the slow corners (comp_res on the extraction), where the schematic one took about
  7 ns, so its slowest decisions now fall after the guard. Fix: the guard after the falling edge
  lasts 20 ns, comp_resolve's limit; the 10 ns after the rising edge are unchanged.

- The next whole sign-off (commit e35ce79, with the 20 ns window, stopped after 50 minutes) ran
  every mod_dc and mod_test run it reached, but lost mod_startup at ff_cold: "timestep too small" at
  1.782 us, as RST fell. mod_startup released RST 4 cycles after its supply ramp, 13.4 ns after a
  rising CLK edge and so outside the guard, where the other decks release it with an edge, as a
  reset from clocked logic (the self-test logic's) changes with the clock. Fix: mod_startup releases
  RST at the ninth rising edge (3.9 cycles after the ramp); startup reads 0 cycles at tt, ss_hot and
  ff_cold and 4 at ss_cold (`signoff sim`, the drawn blocks extracted, the rest schematic).

- Solver and tolerances, measured again (2026-12-26) on signoff's deck of a mod_dc copy (tt,
  u = +0.5, tran to 2 us, about 10 cycles, int1 and the comparator extracted), ngspice on the deck,
  four to six runs on the machine at once. Against the deck as it was (24187 iterations, 7505 points):

  | change | iterations | points | x1, x2 1 ns before each falling CLK edge, against the deck as it was | kept |
  |---|---|---|---|---|
  | KLU | 24211 | 7516 | within 0.07 uV | no: factor time 2.34 s against 4.24 s, but two of the first eight mod_dc runs of a whole sign-off (commit f5998da, u = -0.8) stopped with "timestep too small" at nvdds, ss_cold at 13.79 us (1.4 ns before a falling CLK edge) and tt at 22.27 us (3.1 ns after a rising one) |
  | abstol 1e-10 | 22930 | 7501 | 106 uV, 112 uV | no: x1 moves by 0.09 % of its peak for 5 % fewer iterations |
  | trtol 40 | 22531 | 7010 | 382 uV, 81 uV | no: 0.3 % of x1's peak |
  | guard removed | 15869 | 3200 | 1.1 mV, 1.2 mV | no: the stops of time_step_guard |
  | TMAX 0.2 ns, no guard | 30553 | 11564 | - | no |
  | XSPICE triangle oscillator at 5 GHz in the guard windows (temporary breakpoints) | 62213 | 20488 | - | no |

  In the deck as it was, 87 % of the points lie in the guard's windows, about 23 a ns after the
  rising CLK edge and 20 a ns after the falling one, because ngspice starts the step after each
  breakpoint at a tenth of the interval. A perf profile of the same deck puts 49 % of the CPU in
  psp103.osdi's eval, 17 % in libm (pow, log and exp, mostly PSP's) and 26 % in ngspice itself.
  With KLU the operating point prints three "singular matrix" warnings (PSP's noise nodes, tdiv's
  mid node) before dynamic gmin stepping ends it, which the default solver does not print. A cycle costs 5.4 s of CPU with one run alone on this machine and
  6.7-7.9 s with eight at once (simcost.sh, 20 cycles).

## layout
- OTA1 (layout/ota1.tcl) and int1 (layout/int1.tcl, OTA1 as its subcell) are drawn with the kit's
  devices placed and wired by the scripts. Magic writes a device a finger (OTA1 196 fingers, int1 270),
  which would make every modulator run much slower, so the simulated view is the project's own:
  tools/merge_fingers.py merges the fingers of each device back into one with the schematic's ng and
  total width and keeps every extracted capacitor. The merged int1 has 73 MOS against 74 in the
  schematic (OTA1's two parallel reset devices Mr1/Mr2 become one of ng = 2). mod_dc at tt cost 3.4 %
  more CPU with int1 extracted than with its schematic (both at once on a busy machine).
- Magic writes rppd without the EXTBlock marker; a read-only GDS cell adds it. Magic returns 0 after a
  script error, so the build reads its log. signoff extract refuses to run while `extracted` names a
  file that does not exist yet, so the configurations take the path from [vars] and the build blanks
  it (-D view=) for the extraction.
- The Ci1 units were first interleaved with Cs1; each virtual ground's track then crossed the other's
  plates and vg_p carried 231 fF. Fix: Ci1 in whole rows (P, N, Cs1, N, P from the bottom), centroids
  still at the array centre: vg_p 130.9 fF, vg_n 140.2 fF, of which OTA1's input wiring is 46.9 and
  39.2 fF (mostly the gate bars over the tail). That is over the plan's 10 % of Cs1 (110 fF) and
  stands in signoff/pending; int1_settling holds 0.013 % at ss_hot on the extraction.
- int1_settle on the extraction with the DAC closing 23 ns late reads 0.108 % at ss_hot and 0.109 % at
  ss_cold 90 ns after the phase opens (not a row; 75 ns after the decision it is 0.096 % and 0.0075 %).
- OTA1 drawn again for the sizes of "ota1, ota2" above. int1's area goal (50,000 um2, with about
  49,700 um2 used) leaves OTA1 about 2 um of width and 0.6 um of height, so the redrawn block must
  fit the old outline. The kit's cap_cmim generator makes plates of 30 um at most: a 32 um Cc came out 30 um wide,
  its bottom-plate tab missed the plate and LVS failed (a Metal5 net with one cap bottom plate at
  each side). Fix: every cap of the row stands 27 um tall, Cc in two 18.9 x 27 um plates, Cm
  7.25 x 27 um and Cs 3 x 27 um (their former values), 2 um apart. A single 9 um Rz would have made
  row 4 taller, so Rz is two 4.5 um units whose lower heads share a Metal2 strap.
- OTA1's input wiring. One nf = 20 pair group alone (a Magic test cell) extracts 7.2 fF from its gate
  to the well with both gate contact rows' poly; that field poly grows with L and the finger count,
  not with W. The pair now keeps its upper gate contact row only, and empty lanes keep the input
  lanes off tail's lane and off each other. OTA1's own input wiring falls from 46.9 / 39.2 fF to
  35.7 / 32.6 fF (inp / inn, extracted). In int1 the virtual grounds carry 119.8 / 133.5 fF (from
  130.9 / 140.2 fF), still over the 110 fF of the plan, because int1's own share is 84 / 101 fF.
- int1's own share, by net (capacitors on vg_p and vg_n summed in the merged extraction): about 39 fF
  to vss, 24 fF to its own output (in parallel with Ci1), 16-18 fF between the two virtual grounds and
  8-11 fF to the Cs1 top plates, most of it between neighbouring rows of the array, which sit 0.8 um
  apart. Two variants were extracted and not kept: the right-hand buses reordered so that vss lies
  between vg_p and vg_n and both lie next to OTA1 (131.8 / 141.8 fF, no gain, so the coupling is not
  in the buses), and the row pitch raised by 1 um (7 fF less a side, 124.2 / 133.1 fF with the former OTA1, but int1 grows to about
  52,000 um2, over its 50,000 um2 goal).
- Sizes after the redraw: OTA1 149.8 x 114.7 um (from 153.3 x 114.1), 196 fingers; int1
  395.5 x 124.8 um, 49,345 um2. `signoff run signoff/ota1.toml` and `signoff run signoff/int1.toml`
  pass DRC, LVS, the spec rows and (int1) the area goal and its fault.
- int1_settle on the new extraction (`signoff run signoff/int1.toml`): 0.0051 % at ss_hot and
  0.0044 % at ss_cold 90 ns after the phase opens (0.013 % at ss_hot before); with the DAC closing
  23 ns late 0.0005 % and 0.0086 %; small-step tau 9.7 ns and large-step slew 45.5 V/us at ss_hot.

- The comparator (layout/comp.tcl) is drawn in four device rows and a capacitor row, each in its own
  guard ring (n-well ties on vdd for the PMOS rows, substrate ties for the NMOS rows and around the
  MIM capacitors). Sizes and capacitors are tables at the top of the script, and placement, lanes
  and trunks follow from them. M1 and M2 are two halves each, placed M1 M2 MT MPCK M2 M1 with a
  shorted dummy at either end. M3/M4, M5/M6, CK1/CK2 and CN2/CN1 are mirrored about the axis, and
  the DOUT buffer sits on q's side only. It measures 52.25 x 52.07 um (2,720.7 um2), DRC and LVS
  clean, and LVS catches the planted fault comp_cn1_crossed (CN1's plate moved from x2 to x1).
- Two rows share each routing channel, so sp, sn, x1 and x2 stay between the StrongARM rows, and
  each pair whose nets cross the axis lies between two quiet lanes (vss, vdd or a vss shield). The
  risers from the rows above and below a channel must not share an x where their heights overlap.
  The script predicts the pin positions and stops with the lanes to swap, so a resize can need a
  lane-order edit. A part of more than one finger needs fingers of about 2 um (lay::mos straps).
- Routings tried and dropped, each failing comp_res at ss_hot on the extraction:
  - A channel a row: inn coupled 6.5 fF to clkb against 1.9 fF on inp, -14 mV at the strobe, and
    the -1 mV strobe was decided wrong.
  - Pair nets split at the axis with bridges below the capacitors: sp and sn carried 60 fF with
    29 fF between them, 28.96 ns.
  - Shared channels without quiet lanes beside each pair: x1 17.8 fF against x2 16.2 fF and sp-clk
    5.1 fF against sn-clk 0.3 fF, and the -1 mV strobe was decided wrong.
- layout/common.tcl holds the procedures that int1.tcl used to repeat (wires, ports, device
  placement, via towers, labels). OTA1 and int1 came out identical on every layer (KLayout XOR)
  before int1's lane order was changed (section "dc transfer").

## dc transfer
- The whole sign-off of 44236a4 read mod_dc's mean 0.01-0.02 FS above the input at both signs (0.02 FS
  at ff_cold, u = -0.5, and at tt, u = -0.6 and 0), where the ideal loop's mean over the same 200
  cycles is exact. One decision in 200 cycles is 0.01 FS, so we read the error from int1's held output
  instead. Each cycle x1[k] - x1[k-1] = k1 (u - v[k]) Vref + k1 e, with x1 held 1 ns before each rising
  CLK edge and v[k] the bit that DOUT gives at that edge, so every step gives e, the error referred to
  the differential input. A fit of e against the step separates a constant offset from a term that
  follows the step (the step term below, which scales k1 and does not move the mean).
- In the 24 mod_dc runs of a whole sign-off of the same sources, whose figures are those of the
  sign-off of 44236a4 (extracted int1, schematic elsewhere, 200 steps each), the offset was:

  | corner | offset over u = -0.8 to +0.8 | in FS |
  |---|---|---|
  | tt | +5.5 to +6.3 mV | +0.011 to +0.013 |
  | ss_hot | +4.6 to +5.2 mV | +0.009 to +0.010 |
  | ss_cold | +4.7 to +5.4 mV | +0.009 to +0.011 |
  | ff_cold | +6.4 to +7.4 mV | +0.013 to +0.015 |

  It rises by about 0.5 mV a FS with u. That is the 0.09 % of Vref that the references lose across
  the bench's 50 ohm (4.3 uA each in the operating point, mostly tdiv), 0.0007 FS at 0.8 FS.
- A 621-cycle copy of mod_dc at tt (`signoff sim` on a scratch copy of signoff/pelsupplymod.toml,
  extracted int1, one core a run, 3.7 s of CPU a cycle) gave means of 0.5100 and -0.4900 in each of
  the three 200-cycle windows after cycle 20 and over all 600 cycles, so +0.0100 FS at both signs. Its
  fit over 601 steps gives +6.13 mV (+0.0123 FS) at u = +0.5 and +5.63 mV (+0.0113 FS) at u = -0.5.
  The model (model/loop.py, ideal but for offset1 set to those offsets) gives +0.010 to +0.020 FS
  over 200 cycles after 20, +0.0115 to +0.0131 FS over 2600 cycles, and 0.000 FS with no offset.
- 60-cycle copies of mod_dc at tt, u = +0.5, fitted over the last 50 steps (about 0.015 mV of
  statistical error each):

  | int1 in the run | offset | step term |
  |---|---|---|
  | extracted, as signed off (221-cycle run above) | +6.13 mV | -0.0095 |
  | schematic (`--schematic`, OTA1 too) | +0.27 mV | -0.0102 |
  | extracted, every top-plate coupling made equal on both sides with added capacitors | +0.16 mV | -0.0026 |
  | extracted, only 5.75 fF from ph1 to ts_n added | +0.18 mV | -0.0095 |
  | extracted, lanes reordered (kept, see below) | +0.05 mV | -0.0167 |

- Cause: int1's layout, so a circuit error and not a bench artefact. In the top-plate switch cell the
  lane of ts_p (Cs1's top plate, P side) ran beside ph1 and that of ts_n beside rst, which gave ts_p
  6.51 fF to ph1 against 0.76 fF on ts_n (merged extraction). Each cycle ph1's fall leaves that extra
  charge on the ts_p island, and ph2 carries it into vg_p. The offset, 6.7 fC a cycle on 1.1 pF, is
  nearly 5.75 fF times the whole 1.2 V of ph1, so the switch gives back little of it before it
  opens. The schematic run bounds the other suspects (the bench's source impedances, the input and
  DAC switches' charge, the DAC gating, OTA1's own offset) to 0.27 mV together. The comparator's
  offset only moves x2.
- Fix: the top-plate switch cell's lanes are now vg_p vcmi ts_p ph1 ts_n rst outp outn ph2 vss vg_n
  (ph1 between the two top plates, each also beside a quiet net) and the right-hand buses vdd vg_p
  ts_p vcmi ts_n vg_n vss outp outn rst ph1 ph2, mirrored about vcmi. ts_p and ts_n carry 5.85 and
  6.16 fF to ph1 and under 1.1 fF to either output (ts_n had 16.3 fF to outp). The virtual grounds
  carry 120.3 / 135.1 fF (119.8 / 133.5 fF before) and the area is unchanged. A first reorder put
  each top plate beside its own output and gave -0.38 mV with a step term of -0.031, so it was not
  kept. The remaining step term (-0.017 against -0.010 on the schematic) lowers k1 by 0.4 %.
- After the fix, `signoff run signoff/int1.toml` passes DRC, LVS, the fault and the area goal
  (49,459 um2); int1_settling reads 0.0014 % at ss_hot and 0.0019 % at ss_cold (0.0051 and 0.0044 %
  before), and with the DAC 23 ns late 0.0041 % and 0.0169 %. The 60-cycle copies give offsets of
  +0.05 mV (tt, u = +0.5), -0.45 mV (tt, u = -0.5) and +0.02 mV (ss_hot, u = +0.5), all within
  0.001 FS.
- The 221-cycle mod_dc at ff_cold, u = -0.5, the dc_transfer row's worst point before (`signoff sim
  signoff/pelsupplymod.toml mod_dc --corner ff_cold --at u=-0.5 --samples 0`), reads err_fs 0.00 FS
  (0.02 FS before) with an offset of -0.57 mV, sum_cm_v 0.2466 V and x1_peak_v 0.190 V (0.2470 V
  and 0.169 V before). The whole sign-off's other modulator runs, the +-0.8 FS points of int1_swing
  among them, were not repeated.

## corner crossings
- `make crossings` (tools/crossings.toml) ran each block's shortest bench once at ss 1.32 V -20 C,
  ff 1.08 V 110 C, ff 1.32 V 110 C, ss MOS with bcs passives (1.08 V, -20 C) and ff MOS with wcs
  passives (1.32 V, -20 C), OTA1 extracted and the rest schematic. Every row held but one:
  ota1_gain reads 52.7 dB at ff 1.08 V 110 C and 53.0 dB at ff 1.32 V 110 C (row 55 dB; 59.3 dB or
  more at the sign-off corners), with ota1_pm at 55.3 and 55.8 deg there. We first put it on the
  output stage's short channels (M5 0.5 um, M2 1 um); the operating point later showed the first
  stage's loads leaving saturation ("ota1, ota2").
- With OTA1 drawn again both fast hot crossings are corners of signoff/ota1.toml: 57.2 and 57.6 dB,
  63.9 and 63.3 deg (ph1 sets it). ota1_ac at the three other crossings (`signoff sim
  tools/crossings.toml ota1_ac --corner C`, extracted OTA1):

  | crossing | gain_db | pm_ph1_deg | pm_ph2_deg | cm_pm_deg |
  |---|---|---|---|---|
  | ss_cold_hv | 63.09 | 60.58 | 75.73 | 126.9 |
  | ss_cold_rcfast | 62.92 | 66.16 | 79.52 | 115.1 |
  | ff_cold_rcslow | 62.75 | 57.43 | 71.65 | 126.4 |

  ff_cold_rcslow is the lowest margin found: the slow passives (a larger Rz and Cc) lower the zero,
  which lifts the crossing (beta fu 93 MHz against 73 MHz at ff_cold).
  In `make crossings` the ota1_ac post fails at ff_hot_lv and ff_hot_hv on the common-mode reading
  ("ota1, ota2"); the differential rows there are judged by signoff/ota1.toml.
- Figures at the crossings (same run, schematic but for OTA1): clk_gap 2.60-3.93 ns; comp_res
  3.35-5.94 ns with q = qb for 0 ns; int1_settle 0.0028-0.0076 %; switch_ronc 0.72-5.06 ns;
  int1_path_ron 0.81-1.83 kohm; ota2_pm 63.2-82.5 deg (integration phase); common-mode margins
  94.5-106.5 deg; bias_op vcmi 0.252-0.254 V, vcmo 0.351-0.353 V.
- The first crossing run found q = qb for 9-300 ns in comp_res at the fast hot crossings. Cause: the
  bench's operating point left the latch at its midpoint until the first strobe. Fix: the deck starts
  the latch from a defined state (.ic) and en high; 0 ns at every corner and crossing.

- `make crossings` once more (2026-12-25, the redrawn OTA1 and int1 extracted, the rest schematic,
  1 min 48 s on 8 cores). Every row that the post scripts could read held:

  | bench | figures over the five crossings |
  |---|---|
  | ota1_ac (ss_cold_hv, ss_cold_rcfast, ff_cold_rcslow) | gain 62.8-63.1 dB, pm 57.4-66.2 deg (ph1), cm_pm 115.1-126.9 deg |
  | int1_settle | 0.0014-0.0058 % at 90 ns, 0.0020-0.0131 % with the DAC 23 ns late |
  | comp_res | 3.35-5.94 ns, q = qb for 0 ns |
  | sw_ron | switch_ronc 0.78-5.06 ns, int1_path_ron 0.81-1.83 kohm |
  | clk_gap | 2.60-3.93 ns |
  | ota2_ac (integration phase) | pm 63.2-82.5 deg, cm_pm 98.4-106.5 deg |
  | bias_op | vcmi 0.252-0.254 V, vcmo 0.351-0.353 V |
  | tdiv_op | 2.5e-9 %, 0.124 % worst of 30 mismatch samples |

  At ff_hot_lv and ff_hot_hv the ota1_ac post stops on the common-mode reading, as described in
  "ota1, ota2", so none of its figures prints there. The differential rows at those two crossings
  come from signoff/ota1.toml, which runs them as corners in every CI run (57.2 and 57.6 dB, 63.9 and
  63.3 deg), and the common-mode loop from the 10 mHz sweep (117.1 and 117.9 deg).
  ota2_ac holds int2 in ph2; in int2's sampling phase, where Ci2 alone closes OTA2's loop and ffsum's
  C2 loads it, the margin misses 55 deg at ff, 110 C (1.08 V and 1.32 V), which no bench runs
  (signoff/pending).

- With the comparator drawn and int1's lanes mirrored, comp_res and int1_settle ran again at the five
  crossings (`signoff sim tools/crossings.toml`, extracted comparator and int1, 2026-12-25):
  comp_resolve 7.02-14.89 ns (worst ss_cold_rcfast, 14.89 ns, and ff_hot_lv, 12.00 ns), q = qb for
  0 ns, int1_settling 0.0011-0.0040 % (worst ss_cold_hv). The other benches' blocks did not change.

## mismatch
- Fixed-seed mismatch, 30 samples each: OTA1 input offset sigma 0.35 mV at tt and 0.36 mV at ss_hot (ota1_offset, DC sweep,
  extracted OTA1, whole sign-off of 2026-12-24; 0.44 mV on the schematic); comparator offset sigma 3.18 mV at tt (comp_offset, CI run of 2026-12-23) and 3.15 mV at
  ss_hot (signoff sim --samples 30, outside CI), hysteresis within 0.2 mV; tdiv ratio 0.124 % worst,
  sigma 0.028 % at tt. The loaded divider (mod_test, whole sign-off of 2026-12-24) reads -0.31 to
  -0.46 % at TSEL = 0 and -0.48 to -0.63 % at TSEL = 1 against half the reference (worst ss_hot), from
  the sampling charge that ffsum's u plate and swboot draw from the taps; the self-test window takes
  the worst with the mismatch (block notes, "Self-test logic", "Window"). With the test levels on
  transmission gates (whole sign-off of 44236a4) it reads -0.32 to -0.36 % and -0.48 to -0.76 %
  (worst ss_cold, TSEL = 1), and OTA1's offset sigma 0.377 mV at ss_hot.

## benches
- int1_settle, first run: the integrator's output common mode sat near 0 V and the steps came out
  with the wrong sign and size. Cause: the bench pushed 10 uA into the OTAs' ib pins, which take a sink
  (the bias cell's cascoded NMOS sinks). Fix: the bench sinks 10 uA from each ib pin; errors at 90 ns
  are then 0.003-0.005 %.
- comp_res: an `.ic` on the latch outputs did not hold in every run (ngspice reported it "on a
  non-existent node" in some runs), so the first strobe could find q already at its value and the
  resolve time could not be taken. Fix: the first strobe primes the latch with a -10 mV input and is
  not timed (the deck's tmd marks the timed strobes).
- mod_recover, first whole sign-off with int1 extracted: both runs stopped with "IC on non-existent
  node - xdut.xint1.xota.ctrl". Cause: the extraction is flat, so OTA1's control node inside int1 is
  named xota_ctrl. Fix: the deck's .ic uses that name; recovery 5 and 14 cycles at tt.

- comp_offset drives the comparator through ffsum, as comp_res does, in place of ideal sources on its
  pins. Bench sources move x2's far plates, u sits at VCM and x1 at vcmo. A trial is still two strobes
  in 250 ns: a short sampling phase (7-22 ns) sets the latch, and the judged strobe ends a whole ph1.
  x2's step is the test voltage divided by the network's gain, which each run measures first (one
  sampling phase at +-20 mV on x2): 0.481 at tt and 0.483 at ss_hot. The trips are read as
  vid = sp - sn, 0.2 ns before the strobe, at both ends of the last bisection step, so they include
  the network's own offset (-0.13 to +0.18 mV in three draws). The comparator stays the deck's first
  instance, so it keeps its old mismatch draw: with ffsum and dacgate placed after it, sample 2 still
  read 0.879 mV, and placed first they gave 3.105 mV. On the same draws (schematic comparator, the
  guard kept) the offset moved by -0.29 to +0.43 mV at tt and by -0.54 to +0.19 mV at ss_hot, with a
  sigma of 3.282 mV against 3.217 mV over six draws at tt.

## model
- The model (model/loop.py) is the loop's difference equations in volts, with OTA1's and OTA2's
  finite gain as integrator leakage 1 - 1/A, int1's settling (slew, then one pole, over the time from
  the DAC closing to 90 ns after the phase opens), kT/C of Cs1 and Cs2 at the corner's temperature,
  OTA1's and OTA2's .noise densities folded by sampling (S (pi/2) beta fu a sample, and the 1/f part
  from 78 Hz to 20 kHz injected as white noise of the same in-band power), OTA1's offset and the
  comparator's offset and hysteresis. Noise comes from numpy's generator with a fixed seed. Each bench
  that uses it simulates the blocks at its corner through the sign-off's header and netlist (so the
  extracted OTA1 and int1) and prints every parameter and noise term.
- The time constant is int1_settle's small step at the real references (tau_small_ns) and the slew
  rate its largest step (slew_large_v_us). At ss_hot the fitted tau (12.9 ns, from 20 % to 2 % of
  the step) gives 0.12 % after 87 ns where the same bench reads 0.014 % at 90 ns, so the model's
  settling error is on the safe side there. At tt the settling term costs nothing that model_sndr
  resolves (sndr_without_settling_db equals sndr_db).
- The comparator's offset and hysteresis come from comp_trip: two strobes a trial, the first setting
  the latch to either sign, bisection trials on each side in one ngspice run (alterparam and reset keep
  the mismatch draw). The corner benches take eight trials a side over +-15 mV (0.12 mV steps), and
  model_mc four over +-16 mV (2 mV). On the schematic without mismatch the hysteresis is below its
  0.12 mV step.
- model_sqnr: the ideal loop gives 84.76 dB averaged over model_ideal's eight input bins (67, 193,
  331, 449, 577, 709, 839, 967 at 2^18 samples; the first prime past the middle of each eighth of the
  band, fixed before the first run), 83.4-85.7 dB a bin. The estimator meets its tests (a tone in
  known noise within 0.3 dB; a rectangular window misses the same case by 51 dB). Attempts: (1) the
  eight bins above, 84.76 dB; (2) the first 8192 samples left out as a start-up transient, 84.84 dB;
  (3) 34 bins spread over the band (every fifth prime from 11 to 1013), 85.09 dB on average, 84.07 to
  85.89 a bin. Random sets of eight of those 34 fall under 85 dB in about a quarter of the cases, so
  the row's 0.1 dB margin is smaller than the spread of an eight-bin estimate. The loop is the
  specification's (NTF (1 - z^-1)^2, one bit) and its coefficients do not change an ideal bitstream,
  so no design change moves this figure. The bins stay as first chosen and the row is listed.
- model_mc: each of the 200 samples runs ota1_mc and comp_trip, then the model at 2^16 samples with
  the sample's seed. ota1_mc holds RST high, so OTA1's own reset amplifier sets ctrl and keeps the
  output common mode at vcmo. At DC it stands in for the switched CMFB capacitors, which pass no DC,
  with the same target and with no transient. Its DC sweep is ota1_offset's (offset, and the DC gain
  as the slope at the zero crossing), with the OTA as the first kit device so that it takes the same
  mismatch draw. Its AC and .noise then run with that offset applied at the input, which balances the
  outputs, and give beta fu and the noise densities. Settling and OTA2's gain stay ideal there,
  because they need int1_settle and ota2_ac (another 35 s a sample); model_sndr prints what each costs
  at ss_hot.
- Cost in the whole sign-off of 2026-12-24 (commit 6b8b522, 8 runs at once): model_sndr 39-41 s of CPU
  a corner, selftest 47-52 s, model_mc 16.9 s a sample on average (21 s at most, 56 CPU minutes for
  the 200 samples) against the plan's 15 s, model_ideal 6 s, mod_agree 40 s for its blocks and the model
  after the 533-cycle transistor run. The first trial of model_mc, with ten bisection trials a side,
  took 17.2 s a sample with less beside it; eight trials a side keep a 0.12 mV step against a 3.2 mV
  offset sigma.
- Figures of that run: SNDR 79.2 dB at ss_hot (worst) to 81.0 dB at ff_cold; in-band noise at ss_hot
  12.3 uV of kT/C from Cs1, 7.5 uV of folded white OTA1 noise and 9.4 uV of OTA1 1/f noise (estimates);
  Monte Carlo 77.7 dB at worst of 200; the self-test counts 3072 / 1024 at every corner, and 3067-3077 /
  1019-1029 with OTA1 offset at +-3 sigma; x1 rms 82.8 mV on transistors against 83.9 mV in the model
  (1.35 %).
- model_mc cost, second round (model, extracted OTA1, schematic comparator; `signoff sim
  signoff/pelsupplymod.toml model_mc --corner ss_hot --samples 10`, seeds 1-10, beside other runs).
  Before: 19.2 s of CPU a sample (cpu_s, 17.3-21.9 s, two samples at once). One sample's decks alone:
  ota1_ac 8.2 s (its 2.3 us transient 6.3 s, the 30 operating points of the ctrl bisection 1.0 s),
  comp_trip 9.0 s (16 trials of about 0.55 s), ota1_offset 1.1 s, the model 0.2 s.
  - OTA1 from ota1_mc (above) takes 1.0-1.4 s. The reset loop puts the output common mode 2-10 mV
    above the one that the SC CMFB reaches in ota1_ac's transient (0.351-0.363 V against
    0.341-0.355 V over seeds 1-10).
  - comp_trip takes four trials a side over +-16 mV, so each reading is within 1 mV of its trip point.
    The loop shapes an error at the quantizer like its own quantization error. With seed 1's
    parameters the model's SNDR, averaged over seeds 1-10, stays at 78.7-79.3 dB for comparator
    offsets from -10 to +15 mV and for hysteresis of -0.5 to +1 mV, against a 0.5 dB spread from seed
    to seed and the 70 dB pass mark. A reading error spread over +-1 mV adds 0.58 mV rms, so a
    3.2 mV sigma would read 3.25 mV. The 5 mV stretch row is judged by comp_offset, which runs the same
    deck at eight trials a side (0.12 mV), and does not use these readings. Five trials a side (1 mV) took 7.65 s a sample with
    `-j 1` and were not kept, to leave margin under CI load.
  - After, with `-j 1`: 6.55 s a sample (5.4-7.7 s, load 3-4) and 7.09 s in an earlier run at a
    higher load. The whole row (200 samples, `-j 2`, load 4-7): 6.79 s a sample on average, 8.29 s at
    most, all 200 samples at sndr_ok = 1, worst SNDR 77.9 dB, comparator offset sigma 3.40 mV.
  - Same seeds before and after: OTA1 offset and gain are equal to every printed digit. The comparator
    offset moved by 0.97 mV at most. OTA1's in-band white and 1/f terms moved by 0.24 uV and 0.54 uV
    at most, because ota1_ac has the bench's capacitors ahead of the OTA and so drew another OTA1
    than ota1_offset (seed 1: -0.35 mV against -0.18 mV). A sample's OTA1 figures now come from one
    draw. SNDR moved by 0.97 dB at most and by +0.04 dB on average, within the spread of a single
    record, and every sample gave sndr_ok = 1 before and after.
- model_sndr's sndr_without_*_db figures each take one term out of the same seeded run. The loop is
  chaotic, so a change that alters one decision gives another noise realisation: differences under
  about 1 dB (sndr_without_comp_db 80.2 dB at ss_hot, where the comparator's only term is a 0.06 mV
  hysteresis, half the bisection's step) are the spread of a single 2^16-sample record, not a term's
  cost.

## CI time
- comp_offset's 300-strobe ramp (0.2 mV a strobe, 58.8 us of transient with the time-step guard)
  took about 2.5 minutes a sample under CI load, so its 30 samples held most of the cores for about
  ten minutes in the whole sign-off of 73c0306 and delayed the next modulator runs by as much. The
  bench now runs comp_trip's bisection (eight trials a side over +-15 mV, 0.12 mV, the guard kept)
  at about 10 s a sample. Over the same 30 seeds at tt (schematic comparator) it gives an offset sigma
  of 3.176 mV, against 3.179 mV from the ramp (`signoff sim`, outside CI); the whole sign-off of 2296651
  gives 3.176 mV. Its arithmetic is tested on a stand-in comparator with a set trip point and
  hysteresis (tests/test_comp_trip.py).
- With comp_offset on ffsum (commit df7228c), every trial's operating point went through dynamic
  gmin stepping (about 185 Newton iterations). Cause: dacgate's output chain (enx, en, da, db) started
  from zero. A nodeset on its en output alone gives about 50 iterations, and without the cell the
  operating point converges directly in 33.
- We load q, qb and ready with 2 fF each instead of dacgate, as the deck before loaded q and qb with
  plain capacitors. The cell alone, its pins swung through 1.2 V in a transient at tt, takes
  1.5-2.0 fF a pin with ph2d low or high. This drops 24 of the 93 MOS.
- A trial now runs `tran 1n 240n 0 5n`. The 5 ns step limit (1 ns before, set by the step) thins the
  quiet parts of ph1 and ph2. The run ends 24.7 ns after the judged strobe, before en resets the
  summing node.
- One trial of draw 1 now takes 776 points and 2294 Newton iterations, against 1007 and 3015. Of those
  points, 611 lie in the time-step guard's three windows (20, 117.65 and 215.3 ns), which are unchanged.
  Without the guard the same trial takes 312 points (not kept).
- Cost, measured side by side with df7228c (the decks that `signoff sim` writes, one ngspice on each,
  tt, draws 1-3, machine load 18-20). CPU a sample is user plus system time.

  | bench | df7228c | now | ratio |
  |---|---|---|---|
  | comp_offset, first pair of runs | 30.6 s | 16.8 s | 0.55 |
  | comp_offset, second pair of runs | 24.7 s | 14.3 s | 0.58 |
  | model_mc's search (the same decks at span = 16m, trials = 4) | 15.3 s | 8.1 s | 0.53 |
  | model_mc, cpu_s (`signoff sim ... model_mc --corner tt --samples 2`) | 13.6-14.0 s | 8.0-8.2 s | 0.59 |

- Applied to df7228c's earlier figures of 37.4 s and 16-19 s a sample, this is about 21 s and
  9-11 s, which misses the 15 s and 7 s targets. What is left is mostly the guard and alterparam with
  reset, which re-reads the kit's libraries (about 0.18 s a trial, 18 times a sample).
- Figures on draws 1-3 (`signoff sim signoff/pelsupplymod.toml comp_offset --corner tt --samples 3`):
  offset_mv 1.4906, 0.6105 and -4.4454, against 1.4881, 0.5869 and -4.4273 before, and hyst_mv
  -0.0013 to -0.0016 against -0.0012 to -0.0015. On draw 2 every trial took the same decision as
  before, and vid read 24 uV higher in each. Of that, 8.5 uV comes from the step limit and the start,
  and 15 uV from the load.
- Tried and not kept:
  - Moving x2's PWL sources with `alter` instead of alterparam and reset gave the same figures within
    0.3 uV and saved about 10 %.
  - The network gain's own phase (two 20 ns runs) costs about 5 % of a sample. The first strobe of
    the search cannot replace it, because side +1's first trial needs the gain for its pre level. The
    network offset after the long ph1 also differs from the short phase's by 0.13-0.33 mV.
- comp_trip without the time-step guard (the comparator drawn, 10 draws at tt, `signoff sim`): with
  the 5 ns step limit the trips moved by up to 0.35 mV from a run with the guard at reltol 1e-4, and
  hyst_mv read up to 0.23 mV where the reference reads 0.0004 mV. With a 0.5 ns limit in the trials
  every offset of the six draws compared lies within 0.12 mV (the bisection's step) of the
  reference, and hyst_mv reads 0.0002 mV. Side by side on draw 1 (ngspice on the decks that
  `signoff sim` writes, CPU user plus system): 14.0 s with the guard at reltol 3e-4, 12.3 and
  11.9 s guard-free with the 0.5 ns limit (kept), 9.2 s guard-free with 5 ns, and 16.4 s for the
  reference. All 30 draws at tt and at ss_hot ran guard-free (sigma 2.76 and 2.89 mV with the 5 ns
  limit), and model_mc's first three draws at tt took 6.2-6.9 s a sample.
- The whole sign-off of 2026-12-24 on commit 6b8b522 took 6568 s (.ci/run, 8 cores), against 3954 s
  before the model and the logic. model_mc's 200 samples (56 CPU minutes) were started before the
  transistor benches of the project's own rows, which then ran last, and `make sndr-long` ran beside
  the sign-off for its first 80 minutes. Listing the 533-cycle and 221-cycle modulator benches ahead
  of the model's benches in signoff/pelsupplymod.toml is the next step to try, so that the short
  samples fill the cores at the end; it was not tried in this run.
- The whole sign-off of 2026-12-24 on commit 2296651 (.ci/run, clean clone, empty HOME, 8 cores,
  no other work on the machine) took 4891 s and 578 CPU minutes, against 5386 s and 641 CPU minutes
  on commit b1043dd. Three changes went in, each recorded above: the swing row reads mod_dc's runs
  (mod_swing's runs gone) with the project's long modulator rows listed first; model_mc at 5.8 s of
  CPU a sample on average under CI load (9.2 s at most; 16.9 s before); comp_offset by bisection.
  The target of 60 minutes is missed: the 24 mod_dc runs took 359 CPU minutes (about 15 minutes each,
  3.7-4.6 s a cycle with 8 runs at once), and the last 15 minutes ran only the three mismatch samples
  of dc_transfer_mismatch, because the 221-cycle runs are all about as long and signoff starts the
  included rows (model_mc, comp_offset among them) before the project's. What is left is the cost of
  a modulator cycle (simulation, the side-by-side figure).
- The whole sign-off of 2026-12-24 on commit 726455d (.ci/run, clean clone, empty HOME, 8 cores, no
  other work on the machine; the same benches as 2296651) took 4387 s and 502 CPU minutes, with every
  value in the datasheet's tables equal to that run's. The 24 mod_dc runs took 336 CPU minutes (3.1-4.6 s a
  cycle) and model_mc 3.9 s a sample on average (4.6 s at most). The 10 % less time with nothing
  changed in what is simulated is the run-to-run drift of this machine.
- The whole sign-off of 2026-12-25 on commit 44236a4 (.ci/run, clean clone, empty HOME, 8 cores, the
  machine otherwise idle), with OTA1 and int1 drawn again, the test levels on transmission gates and
  OTA1's sampling phase benched, took 4641 s and 545 CPU minutes, against 4387 s and 502 CPU minutes
  on 726455d and 4891 s and 578 CPU minutes on 2296651 with the benches before. ota1's configuration
  now runs six corners and ota1_ac runs two more AC pairs. The modulator cycle costs 0.86-0.89 of
  b1043dd's side by side ("simulation"), which is inside this machine's run-to-run spread of about
  10 %, so the CI time has not come down; the guard, which sets the iterations, goes with the
  comparator.
- The whole sign-off of commit d03462b (.ci/run, clean clone, empty HOME, 8 cores, the machine
  otherwise idle; the comparator drawn, the guard 20 ns after the falling edge, comp_trip guard-free
  with its 0.5 ns limit) took 5300 s and 637 CPU minutes, against 4641 s and 545 CPU minutes on
  44236a4. Every modulator run ended. It failed on one row: model_mc's sample 52 at ss_hot stopped
  in comp_trip 0.6 ns after the first strobe ("timestep too small" at 20.6 ns), so mc_yield had 199
  values of 200. Rerun alone (ngspice on that draw's deck), the stop repeats without the guard, and
  with breakpoints every 0.25 ns for 20 ns after each strobe and 10 ns after the reset edge (5 ns
  step limit) the draw ends with an offset of 3.085 mV. comp_trip keeps that guard; six comp_offset
  draws at tt gave a sigma of 2.78 mV with it (`signoff sim`). model_mc's 200 draws at ss_hot with
  the guard (`signoff sim ... model_mc --corner ss_hot --samples 200`) still lost one: sample 117
  stopped at 217.55 ns, 2.25 ns after the judged strobe and inside the guard. The instrumented rerun
  of that draw found no PSP terminal outside -0.6..2.6 V after the operating point, and ngspice named
  vexb#branch in both stops: the bench held ffsum's test-level gates (es, esb, ex, exb) on ideal
  sources, whose branch currents carry only the gates' coupled charge. Fix: those four sources drive
  the gates through 1 kohm, as the logic's outputs do in mod_pins.inc. Both draws then end (offsets
  3.085 and 1.235 mV, ngspice on the draws' decks). The next 200 draws lost sample 26 the same way at
  vx2n#branch (x2's ideal source, 1.75 ns after the reset edge). x1 and x2 through 50 ohm as well
  lost 3 draws of 200 (not kept). Those stops were in the convergence test of the bench sources'
  branch currents, which carry only coupled charge, against abstol's 1 pA. Fix: comp_trip runs at
  abstol 100 pA. On three of the failing draws' decks the trips moved by at most 0.01 mV against the
  same draw at reltol 1e-4, and a draw took 8.6-9.0 s of CPU against 9.1-10.3 s. With it all 200
  model_mc draws at ss_hot ended (`signoff sim ... model_mc --corner ss_hot --samples 200`, 8.8-10.9 s
  a draw, SNDR 77.9-80.6 dB from the model) and all 30 comp_offset draws at tt (sigma 2.71 mV,
  extracted comparator).
- An earlier whole sign-off on commit 73c0306, on another machine of the same kind, ran 3.9-4.3 ms
  a Newton iteration with 8 runs at once (2.1-2.3 ms in the run above) and was on course for about
  140 minutes when it was cut off; its figures are lost. The CI time can nearly double
  between machines of one kind, and only a cheaper cycle keeps it under CI's 120-minute limit.
- The whole sign-off of commit 45d2b6b (.ci/run, clean clone, empty HOME, 8 cores, the machine
  otherwise idle; the circuits and benches of deef7e1) ran on a slower machine of the same kind:
  mod_dc took 7.2-8.5 s of CPU a cycle (2200-2360 iterations, about 3.5 ms each, with 8 runs at
  once). It took 9278 s and 1085 CPU minutes and ended SIGNOFF FAIL on two rows: mod_agree's
  533-cycle run at tt passed signoff's 60-minute time-out, so power and model_agreement had no
  value. Every other modulator run ended, the 200 model_mc draws and 30 comp_offset draws among
  them, comp, int1 and ota1 gave SIGNOFF PASS and the faults check passed 3 of 3. Cause: the
  machine's speed, on a deck whose cost a cycle did not change. Fix: none in this run; the time-out
  and the 120-minute limit are met only by a cheaper cycle (sim_cpu_per_cycle, time_step_guard).
- The landing CI of commit 69b72ea (the circuits and benches of 45d2b6b, documents changed) was cut
  off at its 120 minutes. CI now runs fewer modulator runs, with every circuit and every locked
  row unchanged. The project's own rows test_levels (mod_test, eight 221-cycle runs) and
  dc_transfer_mismatch (three mismatch samples of mod_dc) moved to `make sweeps` (tools/sweeps.toml),
  outside CI, with their results in the datasheet, "Longer sweeps". They were 11 of the 39 modulator
  runs, and because signoff starts the project's rows after the locked ones they also set the last
  25-30 minutes of the run. mod_agree's time-out went from 60 to 100 minutes, since its 533 cycles
  take about 60-65 minutes at 6.6-7.3 s a cycle. Two interim runs were cut off and are not counted:
  f5998da (KLU, two mod_dc stops, "simulation") and d45467c (test_levels still at tt, where the 15
  mod_dc runs that ended took 1380-1590 s each, 6.2-7.2 s a cycle with 8 runs at once).
  The whole sign-off of commit 86eb2c3 (.ci/run, clean clone, empty HOME, 8 cores, the machine
  otherwise idle) took 6047 s and 764 CPU minutes. comp, int1 and ota1 gave SIGNOFF PASS and
  pelsupplymod SIGNOFF OPEN, with model_sqnr (out of reach) its only open row; mc_yield read 1.0 over
  200 draws and the faults check passed 3 of 3. The 21 mod_dc runs took 6.3-8.5 s of CPU a cycle.
  The five main_tt runs started about 66 minutes in, after model_mc's draws, and set the end.
- The first `make sweeps` (2026-12-26) gave no figure: its two `signoff sim` commands ran side by side,
  twelve 221-cycle runs on 8 cores, and every run passed the benches' 45-minute time-out. Fix: the
  target runs mod_test and then mod_dc. mod_test alone then met test_levels at every corner, but the
  loaded divider read -0.80 % at ss_hot, TSEL = 1, against the -0.76 % (ss_cold) of 44236a4's
  sign-off, from which the self-test window's budget was set. With it the window's terms sum to
  19.9 of its 20 counts (block notes, "Window"). The cause of the change was not looked for. Since
  44236a4 the comparator was drawn, and it loads the summing node that ffsum's test-level gates feed.

## self-test logic
- logic_tb, first Verilator run: mod_rst stayed low while rst_n was low at power-up. Cause: Verilator
  starts every flop at 0 and sees no reset edge. Fix: mod_rst is also driven from rst_n through a gate
  (the flow's constraints time that path to the outputs' 20 ns budget).
- The window's half-width was first set to 16 counts from the loaded divider error read at TSEL = 0
  only; the whole sign-off's mod_test reads up to -0.63 % at TSEL = 1 (6.4 counts), so the half-width
  is 20 (block notes, "Self-test logic", "Window"). logic_tb reads it from the RTL's parameter.

## logic flow
- The stock flow on sg13g2_stdcell (flow/config.mk) with CORNERS = slow fast, a 5 % derate in the SDC
  and a hold margin of 0.1 ns. The asynchronous tester pins and rst_n are bounded to 10 ns into their
  first flops and their hold checks cut; that bound, not the 195 ns clock, sets the setup slack
  (9.6 ns). The flow's own report with both corners in one session agrees with the bench's
  one-corner-at-a-time figures within 2 ps.
