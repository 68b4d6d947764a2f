Design review
=============

The plan was reviewed before any circuit was drawn (DR-1 to DR-12, and the three cases S-1 to S-3),
again after the first whole circuit ran on transistors (DR-13 to DR-22 and the smaller findings of
that round), once more before the work beyond the specification (DR-23 to DR-27 and one smaller
finding), and before the first integrator was drawn again (DR-25, DR-26, DR-28 and one smaller
finding). The change of int1's test multiplexer to transmission gates had a review of its own (TM-1
and TM-2), which worked the change through at every corner and found no high or medium fault.
Drawing the comparator added CMP-1 to CMP-3, each found by the bench named in its row. Each finding
is listed with the case that fails, how bad it is, what the design does about it, and the run that
covers it. Rows named here are signoff rows of ``signoff/pelsupplymod.toml``, of the drawn blocks'
configurations, or of ``tools/sweeps.toml``, which ``make sweeps`` runs outside CI. Severity is
*high* where a part or the sign-off would fail, *medium* where a figure loses its margin or cannot
be shown, *low* where only cost or clarity suffers. Figures not met stand in ``signoff/pending``
with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering run
   * - DR-1
     - The summing node reset to VCMI alone drifts to 0.36-0.46 V in ph1; the PMOS StrongARM at
       ss_cold, 1.08 V then has almost no overdrive and decides in 50-100 ns.
     - high
     - In ph2d each far plate of ffsum resets to its own source's common mode (u to VCM, x1 and x2 to
       vcmo) and the node to vcmi; 15 fF from each comparator input to clkb against the reset kick.
     - mod_dc prints sum_cm_v and t_dec_ns; row sum_cm (0.23-0.27 V) at every corner; comp_res drives
       the comparator through ffsum.
   * - DR-2
     - A NAND SR latch after a PMOS StrongARM gives q = qb = 1 through reset, so DOUT is wrong half the
       cycle and both DAC switches of a side can close.
     - high
     - Inverters into the latch, which holds q through reset; ready = NOT(spb.snb + q.qb) gates the
       DAC with ph2d.
     - comp_res prints qqb_ns, row comp_latch_hold (0 ns) at ss_hot and ss_cold; mod_dc prints
       dout_glitches.
   * - DR-3
     - Plain NMOS switches on nodes between 0.3 and 0.8 V are subthreshold at ss_cold (Ron x Cs2 of
       25-90 ns on int2's sampling switch).
     - high
     - Every switch on such a node is bootstrapped (swboot) or long-channel, or its node is moved.
     - sw_ron sweeps every switch cell over its node range at ss_cold; row switch_ronc (<= 12 ns).
   * - DR-4
     - 12 ns of Ron x C in the charge-transfer path leaves 0.19 % at 75 ns by itself.
     - high
     - DAC and top-plate switches (swp4, swn4) keep the series resistance under 3 kohm at ss_cold.
     - sw_ron, row int1_path_ron (<= 3 kohm); int1_settle with the real switch cells, row
       int1_settling.
   * - DR-5
     - With a 50 um2 pair, beta falls to 0.72 and linear settling at ss_hot needs about 92 ns.
     - high
     - OTA1 at about 146 uA with the pair's capacitance in its beta; int1_settle also opens the
       integration 23 ns late.
     - ota1_ac prints beta_fu_mhz at every corner; int1_settle prints err_late_pct.
   * - DR-6
     - Cs1 rounded to 1.0 pF spends 53 % of the noise budget, and an in-band .noise integral misses the
       sampling fold of the OTA's white noise.
     - high
     - Cs1 = 1.1 pF; the folded OTA1 noise is printed by ota1_ac (estimates) for the model to inject
       per sample. OTA1's in-band figure is still over its budget (signoff/pending).
     - ota1_ac and ota2_ac print their .noise estimates; model_sndr injects each folded term a sample
       and prints it beside sndr_db (noise_ktc1_inband_uv, noise_ota1_white_inband_uv_est,
       noise_ota1_flicker_inband_uv_est), row sndr at every corner.
   * - DR-7
     - TSEL drove nothing, so the -0.5 FS level never existed and the self-test could not pass.
     - high
     - tsel crosses the taps at Cs1 and at ffsum's u cap alike (bootstrapped at Cs1).
     - mod_test at TSEL 0 and 1 at every corner, row test_levels (``make sweeps``, outside CI).
   * - DR-8
     - Enable switches in series with a 17 kohm string make the test level 3-7 % low at ss_cold.
     - high
     - tdiv is always on (>= 100 kohm), with no series switch and cap_cmim on each tap.
     - tdiv_op at every corner, row tdiv_ratio.
   * - DR-9
     - With no offset in the model and only healthy streams in the bench, a doubled window bound still
       passes.
     - high
     - The model carries OTA1 offset (sigma from ota1_offset); the logic bench feeds streams at each
       bound +-1, all zeros, 2048 ones and all ones.
     - selftest at every corner with OTA1 offset at 0 and +-3 sigma, row selftest; logic_tb, row
       logic_bench, catches the planted fault window_bound_doubled; selftest catches tdiv_tap_off.
   * - DR-10
     - After a supply ramp the OTA inputs have no DC path and the CMFB needs about 24 cycles.
     - high
     - RST holds the virtual grounds at vcmi, shorts the integrator outputs and starts the OTAs'
       reset amplifiers; CMFB Cs/Cm about 0.4.
     - mod_startup at every corner, row startup; mod_recover from Ci1 at +-0.4 V, row recovery.
   * - DR-11
     - A 1024-cycle SNDR on transistors spreads over 8 dB with input phase, and the runs the rows need
       filled CI.
     - medium
     - The typical-corner main row is the DC transfer from -0.8 to +0.8 FS; power comes from one
       533-cycle sine run; a long transistor SNDR is a make target.
     - mod_dc (main_tt), mod_agree (power); mod_dc prints cpu_s_cycle.
   * - DR-12
     - The ideal-loop SQNR row has about 0.1 dB of margin, so a careless estimator fails an honest
       model.
     - medium
     - 2^18 samples, Blackman-Harris window, DC and +-4 signal bins excluded, eight input bins averaged.
     - model_ideal prints each bin's SQNR beside the average, row model_sqnr; the estimator's tests
       (tests/test_spectrum.py). The honest eight-bin figure is 84.76 dB, under the row: listed in
       signoff/pending with its attempts.
   * - DR-13
     - The CMFB transmission gates of both OTAs (0.3/0.3 NMOS, 0.5/0.13 PMOS) sit between the
       thresholds at 1.08 V, ss, -20 C, with tens of ns on the switched cap and no bench measuring them.
     - medium
     - Gates widened to NMOS 0.5/0.5 (lower threshold at L = 0.5 um) and PMOS 1/0.13: 35 kohm at
       worst; with the output-side NMOS the worst Ron x Cs is 5.1 ns at ss_cold.
     - sw_ron measures them at their nodes' levels, row switch_ronc.
   * - DR-14
     - The divider's ratio row reads 2e-9 % by symmetry, while loading, switch charge and mismatch move
       the loaded ratio by up to about 0.4 %.
     - medium
     - The ratio is taken from the loaded circuit and over fixed-seed mismatch; the self-test window
       takes their sum (loaded up to -0.80 % at ss_hot, TSEL = 1, in ``make sweeps`` at 271d93d;
       mismatch 0.124 % worst of 30): a half-width of 20 counts.
     - mod_test prints the loaded ratio at both TSEL values (``make sweeps``); tdiv_op with 30
       mismatch samples, row tdiv_ratio_mismatch.
   * - DR-15
     - The x1 rms of mod_agree counts every instant, so feed-through during transfers moves it by 1-3 %
       against a model that holds one value a cycle.
     - medium
     - x1 is sampled once a cycle, at the end of the integration phase, in the transistors and the
       model.
     - mod_dc prints x1_peak_v (held once a cycle, row int1_swing); mod_agree prints x1_rms_v
       (transistors) and x1_rms_model_v, row model_agreement.
   * - DR-16
     - The settling row's step is made with 0.95/0.15 V references that the circuit never has, so a
       model fitted to it gets a wrong time constant.
     - medium
     - The row keeps its step; int1_settle also makes the largest loop step and a small one at the
       real references.
     - int1_settle prints tau and slew of both; model_sndr, selftest and mod_agree simulate it at their
       corner and print param_tau1_ns and param_slew1_v_us.
   * - DR-17
     - 3.1-4.4 s of CPU a cycle alone and 4.6-5.8 s under CI load against 0.7 s planned; CI took
       5,500 s before any layout, model or logic.
     - high
     - trtol 20 and TMAX 5 ns in the modulator decks, with the 0.25 ns time-step guard kept, checked
       against a reltol 1e-4 run (same bitstream and x1 within 0.07 % at tt): about 20 % fewer
       iterations. The budget is still missed (signoff/pending; each attempt, kept or not, is in the
       design notes).
     - mod_dc prints cpu_s_cycle, points_per_cycle and iterations_per_cycle.
   * - DR-18
     - A fault that patches only a drawn block's schematic changes nothing that is simulated once the
       block's extraction is used.
     - high
     - The Miller fault sits on OTA2, which stays schematic; the layout fault patches int1's layout
       script.
     - signoff faults: ota2_miller_fifth on ota2_pm; cs1_unit_crossed on int1's lvs; tdiv_tap_off (a
       schematic-only cell) on selftest; window_bound_doubled on logic_bench.
   * - DR-19
     - A plain deck's post script has no block simulations, so mod_agree cannot give the model its
       parameters.
     - medium
     - mod_agree is a command bench that lists its cells, runs the transistor sine and then the model
       with its blocks simulated at tt.
     - mod_agree prints the parameters it used, rows power and model_agreement.
   * - DR-20
     - Magic writes a device a finger, so the extracted int1 has 2.7 times the schematic's devices and
       the modulator costs about 47 % more a cycle.
     - medium
     - The simulated view of a drawn block is the project's own extraction with parallel fingers merged
       as in the schematic: 107 MOS in the simulated int1 against 108 in the schematic, about 3 % more
       CPU a modulator cycle.
     - Device count of the simulated int1 and mod_dc's cpu_s_cycle with it.
   * - DR-21
     - The comparator's 301-strobe ramp costs 56 s a sample, so 200 Monte Carlo samples take 29
       minutes of CI.
     - medium
     - The comparator offset by bisection in one run and OTA1's offset and gain from an operating point
       and AC (ota1_offset is the DC sweep).
     - model_mc prints cpu_s a sample, row mc_yield (200 samples at ss_hot): 16.9 s a sample on average
       in the whole sign-off of 6b8b522; 6.8 s with OTA1 from one DC, AC and .noise run (ota1_mc) and
       the comparator bisection at four trials a side (200 samples through `signoff sim`, outside CI),
       and 5.8 s on average (9.2 s at most) in the whole sign-off of 2296651.
   * - DR-22
     - The modulator runs, the Monte Carlo, a Ci1 fault on the 533-cycle run and the drawn blocks'
       configurations in series come to about 115 minutes.
     - high
     - DR-17, DR-20 and DR-21; the model-moving fault aims at the short selftest bench; the drawn
       blocks' configurations run beside the main one.
     - .ci/run prints its wall time: 6568 s on commit 6b8b522, over the 45 minutes (signoff/pending).
   * - Smaller: m=
     - The levels above carried m= on the project's own switch cells, which ngspice can drop.
     - medium
     - Cells of the needed width (swn2, swn4, swnl2, swp4); no m= on an own subcircuit.
     - sw_ron measures the cells the levels above instantiate.
   * - Smaller: comp_res reset
     - The summing node was reset 17.6 ns after the strobe, inside the 20 ns row, so a slow decision
       could not be measured.
     - medium
     - The reset comes after the row's 20 ns.
     - comp_res, row comp_resolve.
   * - Smaller: no mismatch
     - The whole modulator ran without mismatch, so no transistor row saw an untrimmed offset.
     - medium
     - A fixed-seed mismatch run of mod_dc at tt beside the mismatch-free rows.
     - mod_dc with 3 samples at tt, row dc_transfer_mismatch (``make sweeps``, outside CI).
   * - Smaller: CM loops
     - The common-mode loops of both OTAs are feedback loops whose stability no row showed.
     - medium
     - Their phase margin is printed and held.
     - ota1_ac and ota2_ac print cm_pm_deg, row cm_pm (>= 55 deg at every corner).
   * - S-1
     - TSEL's polarity was not written down, so the analog and the logic could each pass their own
       checks and fail every good part at test.
     - high
     - TSEL = 0 is +0.5 FS (about 3072 ones in 4096), TSEL = 1 is -0.5 FS (about 1024), in the block
       description and the schematics.
     - mod_test, row test_levels (``make sweeps``).
   * - S-2
     - A change of test_sel with test_en held high leaves the first level's pass flag standing.
     - high
     - Entry to test mode or any synchronised change of test_sel clears test_pass and restarts the
       reset, the settling cycles and the count.
     - logic_tb cases level_change_clears_pass and level_change_second_fails, row logic_bench.
   * - S-3
     - Nothing resets the modulator at power-up in normal mode.
     - high
     - mod_rst is high while rst_n is low and for at least 4 cycles after, whatever test_en is; the
       summing node is held at vcmi by RST and by en.
     - logic_tb checks powerup_mod_rst_async and powerup_mod_rst_cycles, row logic_bench; the reset
       test, row logic_reset; mod_recover, row recovery, on transistors.
   * - DR-23
     - With every register cleared by reset the sinc3 kernel is full only after 3 x 128 - 2 cycles, yet
       valid rises after 128 and 256, so a +0.5 FS input reads -0.744 FS and +0.256 FS before the
       first true word; a modulator reset inside a word leaves garbage with valid high.
     - high
     - valid stays low for the first two words after rst_n rises, and the decimator's reset follows
       the modulator's RST.
     - The decimator's bench with its reset test (word for word against numpy's full-kernel
       convolution). The decimator is a later part and is not built yet, so this run does not exist
       yet.
   * - DR-24
     - The flow's die is fixed at 150 x 150 um (11,583 um2 of core), and the SDC names selftest alone;
       selftest with the decimator's 154 flip-flops and 22-bit adders needs about 31,000 um2 of core
       at a density of 0.5.
     - medium
     - One digital top with its own SDC, and the die sized from the synthesised area at a core
       utilisation of about 50 %.
     - logic_flow with the digital top, printing its cell area and routed violations. Comes with the
       decimator and is not run yet.
   * - DR-25
     - ota1_ac holds OTA1 in the integration phase only (beta about 0.67). In ph1 beta is about 0.81
       and x1 drives int2's Cs2 and ffsum, so the margin there is estimated at 51.5 deg at ff, 1.08 V,
       110 C and 57.5 deg at ss_hot, against 55 deg.
     - high
     - ota1_ac solves both phases' networks and reports the lower margin as pm_deg, with the phase
       that set it.
     - ota1_ac at every corner and at the crossings, rows ota1_pm and ota1_gain; the fast hot
       crossings are corners of signoff/ota1.toml. Run on the redrawn OTA1: the sampling phase sets
       the margin at every corner, 61.6 deg at worst (design notes, "ota1, ota2").
   * - DR-26
     - A longer M2 for the gain missing at ff, 1.08 V, 110 C needs about four times its gate area, so
       about 40 % more Cc, which takes int1_settling from 0.013 % to about 0.13 % at ss_hot.
     - high
     - The gain comes from the PMOS load (M5 with its replica M5r, longer channel) and M2's gate area
       stays; if M2 must change, int1_settle is rerun with the DAC closing as late as the clock
       generator allows at ss_cold. The operating point then showed the loss in the first stage's
       loads, and a longer M5 gave 0.45 dB, so M2 keeps its gate area at a lower W/L (24/1.35)
       with Rz and Cc retuned.
     - int1_settle at ss_hot and ss_cold on the new extraction, ota1_ac at every crossing. Run:
       0.0051 % and 0.0044 %, and 0.0005 % and 0.0086 % with the DAC 23 ns late; ota1_gain
       57.2 dB at worst (design notes, "ota1, ota2" and "layout").
   * - DR-27
     - The modulator's 38 runs hold about 7,660 transistor cycles, 540 CPU minutes at 4.6 s a cycle
       under load, so CI lands near 75 minutes with the levers first named, and a 2-core machine
       lands nothing.
     - high
     - The swing row reads mod_dc's own runs (mod_swing removed, 8 runs fewer); the project's long
       modulator rows run first; model_mc cheaper a sample; comp_offset by bisection; target CPU a
       cycle <= 0.6 of b1043dd's, side by side, and CI <= 60 minutes with its CPU minutes recorded.
       The NaN at a fast edge is traced to the comparator's latch and int1's bootstrapped switches
       but not cured, so the time-step guard stays (signoff/pending: time_step_guard); the CPU a
       cycle and CI's time stand in signoff/pending with their attempts.
     - .ci/run prints its wall time and CPU minutes; ../shared/tools/simcost.sh side by side for the
       ratio. Figures in the README and in signoff/pending (sim_cpu_per_cycle, ci_wall_time,
       ci_cpu_minutes).
   * - Smaller: comp_offset source
     - comp_offset drives the comparator's pins from ideal PWL sources, where the real input comes
       through the summing network's own source impedance.
     - low
     - comp_offset drives the comparator through ffsum, as comp_res does.
     - comp_offset, row comp_offset. Changed: the trips are read as the summing node's vid, with
       dacgate's input capacitance and the DOUT load on the outputs (design notes, "CI time").
   * - DR-28
     - After the cost round the modulator still takes 1845 Newton iterations and 541 points a cycle
       at tt (ratio about 1.0 to b1043dd) and CI about 500 CPU minutes, over four hours on a 2-core
       machine. The guard's NaN comes from the comparator's latch and int1's bootstrapped switches,
       and about 90 of 386 devices idle in normal mode.
     - high
     - int1 drawn again: swboot's gate network follows en alone with its bootstrap loop 0.8 um long
       (9 devices), and the four test-level switches are transmission gates (TM-1, TM-2), 352
       devices in all. The comparator's latch, and with it the guard, is the next step; the OTAs'
       reset amplifiers and selgate's gating stay, because start-up, recovery and the test gates need
       them.
     - simcost.sh side by side: 0.86 and 0.89 of b1043dd's CPU a cycle, 0.84 and 0.87 of the load an
       iteration. Guard-free 60-cycle mod_dc copies: every remaining stop starts in the comparator,
       and a guard-free deck of one switch stopped in none of 60 runs (9 before). .ci/run's own
       CPU-minute line. sim_cpu_per_cycle, time_step_guard and the CI rows stay in signoff/pending.
   * - CMP-1
     - Drawn, the comparator's wiring roughly doubles the capacitance of sp, sn, x1 and x2 (about
       20 fF each): comp_res at ss_hot reads 17.26 ns on the extraction against 7.15 ns on the
       schematic, 14 % under the 20 ns row.
     - medium
     - Kept: the same wiring is what lets the latch converge without the time-step guard, and every
       row holds at every corner and crossing. Pair nets lie between quiet lanes in shared
       channels, because routings with unequal coupling to clkb decided the -1 mV strobe wrong.
     - signoff run signoff/comp.toml (comp_resolve on the extraction at ss_hot and ss_cold, LVS with
       the planted fault comp_cn1_crossed); comp_res in every whole sign-off and at the five
       crossings of tools/crossings.toml.
   * - CMP-2
     - The modulator's DC transfer read 0.01-0.02 FS above the input at both signs: int1's top-plate
       lane of ts_p ran beside ph1 (6.51 fF against 0.76 fF on ts_n), a +4.6 to +7.4 mV input
       offset (up to +0.015 FS at ff_cold).
     - medium
     - int1's top-plate lanes and right-hand buses mirrored about vcmi, ph1 between the two top
       plates: 5.85 and 6.16 fF, an offset under 0.6 mV.
     - mod_dc, rows dc_transfer, main_tt and dc_transfer_mismatch (``make sweeps``); the fit of
       int1's held steps in the design notes, "dc transfer".
   * - CMP-3
     - Without the time-step guard the modulator still stops about once in a few hundred cycles, in
       clkgen's RC-timed edges and input stage and in the comparator's DOUT buffer after a slow
       decision in the reset, while a whole sign-off and ``make sweeps`` run about 7900 cycles.
     - medium
     - The modulator decks keep the guard, 20 ns long after the falling CLK edge for the drawn
       comparator's slow decisions, and comp_trip keeps one after its strobes (guard-free, one model_mc
       draw of 200 stopped) with abstol 100 pA, so the cost a cycle does not come down.
     - Guard-free 60-cycle mod_dc copies, four attempts in the design notes, "simulation";
       time_step_guard, sim_cpu_per_cycle and the CI rows in signoff/pending.
   * - Smaller: out_of_reach
     - model_sqnr's out_of_reach held three sentences, where signoff reads each entry as the path of
       an attempt's record.
     - low
     - The lock names doc/attempts/model_sqnr-1.md to -3.md, each the record of one attempt with its
       run and figure; the pending row that blamed the tool is gone.
     - signoff lock, and the spec check of every whole sign-off, which reads the three files.
   * - TM-1
     - The change counts 40 devices becoming 8, but signoff simulates Magic's devices one a finger,
       and swt10 has six fingers, so the four gates would be 24 simulated devices.
     - low
     - None needed in the simulated view: every bench simulates int1's merged extraction
       (tools/merge_fingers.py), where each gate is two devices. The merged int1 went from 107 to
       75 devices.
     - make build/extracted/int1.merged.spice prints the device count; signoff run
       signoff/int1.toml checks the merged view against the schematic.
   * - TM-2
     - The change is justified by test_levels' 0.03 FS (61 counts of 4096), which is looser than the
       self-test window (about 20 counts each side), so an error that passes test_levels could still
       fail the window.
     - low
     - The gate's own share is given in counts: the review's schematic runs (ngspice, kit models) put it at 0.33 mV differential at
       most (under 1 count) at every corner, and incomplete sampling at 0.84 mV of lag that averages
       out (35 uV of mean). The window's terms are unchanged.
     - mod_test, row test_levels, at every corner (``make sweeps``; err_fs, and tap_err_pct for the
       loaded divider);
       selftest at every corner.
   * - Smaller: readings
     - int1_swing reads x1 held, not its feed-through peak; ota2_pm reads int2's integration phase;
       the sampling phase misses 55 deg at ff, 110 C.
     - medium
     - The documents say so; signoff/pending lists the margin.
     - mod_dc's x1_excursion_v; none for the margin.
