# Review table

The findings of the design review of the plan (DR-1 to DR-12), each with what the design does about
it and the run that shows it. Figures are from the schematic (ngspice, the kit's models, estimated wire
loads) of the whole sign-off run of 2026-12-23 (`signoff run signoff/pelsupplymod.toml` from a clean
clone, `.ci/run`), at the corners named, unless a cell says otherwise; noise from .noise is an
estimate. The second round of review (three cases) is in doc/design_review.rst; its cases appear here too,
as S-1 to S-3.

| finding | what the design does | run that shows it | figure (schematic) |
|---|---|---|---|
| DR-1 summing node off VCMI | ffsum resets each far plate to its own source's common mode (u to VCM, x1/x2 to VCMO) and the node to VCMI, also on rst and on ph2d·ph2b; the comparator's input carries 15 fF to clkb against its reset kick; comp_res drives the comparator through ffsum | mod_dc prints sum_cm_v (worst over 200 strobes) and t_dec_ns; row sum_cm (0.23-0.27 V) at u = +-0.5 at every corner | sum_cm_v 0.248-0.261 V (worst 0.2606 V, ss_cold); t_dec_ns 3.5-7.9 ns (worst ss_hot), every corner at u = +-0.5 |
| DR-2 q = qb through reset | inverters after the StrongARM into the latch, which holds q through reset; ready = NOT(spb·snb + q·qb) (AOI22) gates the DAC with ph2d | comp_res prints qqb_ns; row comp_latch_hold (max 0) at ss_hot and ss_cold; mod_dc prints dout_glitches | qqb_ns 0 at ss_hot and ss_cold (comp_res); dout_glitches 0 in every mod_dc run |
| DR-3 mid-rail switches | every switch whose node can lie between 0.3 and 0.8 V is bootstrapped (swboot) or its node is moved (docs/blocks.md, "Leaf cells" and "Levels above") | sw_ron sweeps every switch cell over its node range at ss_cold and prints Ron x C; row switch_ronc (<= 12 ns) | worst Ron x C 2.33 ns (swnl) at ss_cold; swboot 0.71, swn 1.77, swp 1.13, swt 0.80 ns |
| DR-4 phase-2 path resistance | DAC and top-plate switches sized for <= 3 kohm in series at ss_cold | sw_ron prints int_path_kohm (row int1_path_ron, <= 3 kohm); int1_settle (real switch cells) prints the error at 75 and 90 ns | int_path_kohm 1.83 kohm at ss_cold; int1_settle err at 90 ns 0.0049 % (ss_hot), 0.0055 % (ss_cold); at 75 ns 0.028 % (ss_hot) |
| DR-5 OTA1 bandwidth at ss_hot | OTA1 at about 146 uA with the pair's capacitance in its beta; int1_settle also opens the integration 23 ns late | ota1_ac prints beta_fu_mhz at every corner; int1_settle prints err_pct and err_late_pct | beta_fu_mhz 33.1 (ss_hot) to 61.7 (ff_cold), 47.0 at tt; err_late_pct 0.020 % (ss_hot), 0.031 % (ss_cold) |
| DR-6 noise budget and folding | Cs1 = 1.1 pF; OTA1 pair 100 um2 a side; the model part (folded OTA noise injected per sample, noise terms printed) comes with the model | ota1_ac prints noise_white_nv_est and noise_inband_uv_est (.noise estimates, folded); model part: after the model/logic step | noise_white_nv_est 7.7-11.7 nV/rtHz (worst ss_hot); noise_inband_uv_est 9.6-12.0 uV against the 6.9 uV budget: a miss, in signoff/pending (ota1_inband_noise) |
| DR-7 TSEL polarity, test mode in the loop | TSEL = 0 gives +0.5 FS, TSEL = 1 crosses the taps at Cs1 and at ffsum's u cap: -0.5 FS (S-1) | mod_test, whole modulator with TEST = 1 at TSEL 0 and 1, every corner; row test_levels (within 0.03 FS) | mean output +0.49 to +0.50 FS at TSEL = 0 and -0.49 to -0.50 FS at TSEL = 1 at every corner (err_fs <= 0.01 FS, worst tt and ss_hot) |
| DR-8 test level error | tdiv always on, no series switch, taps decoupled by cap_cmim | tdiv_op at every corner prints ratio_err_pct; row tdiv_ratio (<= 0.2 %) | ratio_err_pct 2.3e-9 to 2.5e-9 % at every corner (no mismatch); an earlier tdiv_op run with 30 fixed-seed mismatch samples at tt (signoff sim --samples), not part of the sign-off: 0.12 % worst (docs/design-notes.md, tdiv) |
| DR-9 self-test rows that cannot fail | offset in the model and a logic bench with streams at each window bound +-1 | after the model/logic step (signoff/pending: selftest, logic_bench, fault_window_bound_doubled) | - |
| DR-10 start-up state | RST holds the virtual grounds at vcmi and shorts each integrator's outputs (no differential charge on Ci1, Ci2), the OTAs' reset amplifiers set their outputs at vcmo with the CMFB caps at their working charge, and the summing node sits at vcmi; OTA1's CMFB Cs/Cm is about 0.4 | mod_startup at every corner (row startup, <= 20 cycles); mod_recover from Ci1 at +-0.4 V with RST low (row recovery) | settle_cycles 0 at every corner (cm1 0.353-0.359 V, cm2 0.353-0.356 V); recovery (mod_recover, tt) 1 cycle from Ci1 at -0.4 V, 16 cycles from +0.4 V (row max 20) |
| DR-11 CI time and a meaningful main row | the typical-corner main row is the DC transfer -0.8..+0.8 FS (main_tt); power from the 533-cycle sine run mod_agree | mod_dc and mod_agree print cpu_s_cycle; budget 0.7 s a cycle at tt: missed, in signoff/pending (sim_cpu_per_cycle) | cpu_s_cycle 4.1-4.9 s at tt, 4.5-5.0 s at the other corners, mod_agree 4.46 s at tt, with the sign-off running 8 simulations at once: over the 0.7 s budget |
| DR-12 ideal-model SQNR margin | estimator of the locked row (2^18 samples, Blackman-Harris, eight input bins) | after the model/logic step | - |
| S-1 test-mode polarity (second round, case 1) | as DR-7: TSEL = 0 is +0.5 FS (about 3072 ones in 4096), TSEL = 1 is -0.5 FS | mod_test, row test_levels | mean output +0.49 to +0.50 FS at TSEL = 0 and -0.49 to -0.50 FS at TSEL = 1 at every corner (err_fs <= 0.01 FS, worst tt and ss_hot) |
| S-2 level change inside test mode (case 2) | rule written into the self-test logic's description (docs/blocks.md) | not built yet: signoff/pending selftest_level_change | - |
| S-3 reset at power-up in normal mode (case 3) | rule written into the self-test logic's description; on transistors, recovery from a charged Ci1 with RST low | logic: not built yet (signoff/pending selftest_powerup_reset); transistors: mod_recover, row recovery | recovery (mod_recover, tt) 1 cycle from Ci1 at -0.4 V, 16 cycles from +0.4 V (row max 20) |
