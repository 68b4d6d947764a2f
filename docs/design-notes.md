# Design notes: failures met, with cause and fix

Each entry names the block, what failed, why, and what changed. Figures are from the schematic
(ngspice, IHP SG13G2 models) unless an entry says otherwise.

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
  series between tdiv and the switch.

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

## benches
- int1_settle, first run: the integrator's output common mode sat near 0 V and the steps came out
  with the wrong sign and size. Cause: the bench pushed 10 uA into the OTAs' ib pins, which take a sink
  (the bias cell's cascoded NMOS sinks). Fix: the bench sinks 10 uA from each ib pin; errors at 90 ns
  are then 0.003-0.005 %.
- comp_res: an `.ic` on the latch outputs did not hold in every run (ngspice reported it "on a
  non-existent node" in some runs), so the first strobe could find q already at its value and the
  resolve time could not be taken. Fix: the first strobe primes the latch with a -10 mV input and is
  not timed (the deck's tmd marks the timed strobes).
