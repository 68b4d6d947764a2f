Design review of the plan: second round
=======================================

Three cases found by reading the plan and the specification (nothing simulated at the time), each
entered here in the project's words with what the project does about it. The first round, DR-1 to
DR-12, is tabled in ``docs/review.md`` (the project's review table), which also points at the run
that shows each case below.

1. Test-mode polarity, and test mode never simulated in the loop
   --------------------------------------------------------------
   TSEL's polarity was not written down, so an analogue reading (TSEL = 1 crossed, -0.5 FS, about
   1024 ones) and a logic reading (test_sel = 1 the high level, 3072 ones) could both pass their own
   checks and fail every good part at test. No transistor run fed the modulator from its test levels,
   so the test multiplexer and the crossing switches of int1 and ffsum went unsimulated.

   The project fixes TSEL = 0 as +0.5 FS (P side samples tp, N side tn: about 3072 ones in 4096
   cycles) and TSEL = 1 as -0.5 FS (crossed: about 1024 ones), in ``docs/blocks.md`` and in the
   schematics. The bench ``mod_test`` runs the whole modulator on transistors with TEST = 1 at both
   TSEL values at every corner, and the project's row ``test_levels`` holds the signed mean within
   0.03 FS of +0.5 and -0.5 FS.

2. A change of test_sel inside test mode can leave a stale pass flag
   ------------------------------------------------------------------
   If the self-test logic starts a measurement only on entry to test mode, a tester that changes
   test_sel with test_en held high reads the first level's flag again, and a part that fails the
   second level ships.

   The rule is now part of the self-test logic's description (``docs/blocks.md``, "Self-test
   logic"): entry to test mode or any synchronised change of test_sel clears test_pass and restarts
   the reset, the 64 settling cycles and the count. The logic is not built yet; its bench case (first
   level passes, second fails, test_en held high) stands in ``signoff/pending``.

3. Nothing resets the modulator at power-up in normal mode
   --------------------------------------------------------
   The self-test logic drives RST in the product but pulsed it only on test entry, so at power-up in
   normal mode the integrators and CMFB capacitors would start from arbitrary charge, a state the
   start-up row (RST held through the ramp) never covers.

   The rule is now part of the self-test logic's description: mod_rst is high asynchronously while
   rst_n is low and for at least 4 clock cycles after its release, whatever test_en is. The logic is
   not built yet; its bench check stands in ``signoff/pending``. On the transistor side, the bench
   ``mod_recover`` starts the modulator with Ci1 charged to +-0.4 V and RST low and counts the cycles
   to recover (row ``recovery``), and the summing node is held at vcmi by RST as well as by en, so a
   node left out of the comparator's range at power-up cannot lock the loop.
