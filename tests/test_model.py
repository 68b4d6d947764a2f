import math
import os
import tempfile
import unittest
from pathlib import Path

import numpy as np

from model import blocks, corner
from model.loop import Loop, ktc_v2, ota_folded_v2, run, settled

ROOT = Path(__file__).resolve().parent.parent


class Settling(unittest.TestCase):
    def test_small_step_is_one_pole(self):
        self.assertAlmostEqual(settled(0.01, 10e-9, 50e6, 20e-9), 0.01 * (1 - math.exp(-2)), places=12)

    def test_large_step_slews_first(self):
        # 0.2 V at 5 V/us with tau 10 ns: 30 ns of slewing down to the knee at 0.05 V, then the pole
        # for the last 20 ns
        expected = 0.2 - 0.05 * math.exp(-2)
        self.assertAlmostEqual(settled(0.2, 10e-9, 5e6, 50e-9), expected, places=12)

    def test_sign_is_kept(self):
        self.assertAlmostEqual(settled(-0.2, 10e-9, 50e6, 20e-9), -settled(0.2, 10e-9, 50e6, 20e-9))

    def test_still_slewing(self):
        self.assertAlmostEqual(settled(0.2, 1e-9, 1e6, 20e-9), 0.02, places=12)

    def test_ideal(self):
        self.assertEqual(settled(0.3, 0.0, math.inf, math.inf), 0.3)


class Noise(unittest.TestCase):
    def test_ktc(self):
        self.assertAlmostEqual(ktc_v2(1e-12, 26.85) / 1.6568e-8, 1.0, places=3)

    def test_ktc_halves_with_double_capacitance(self):
        self.assertAlmostEqual(ktc_v2(2.2e-12, 110) * 2, ktc_v2(1.1e-12, 110))

    def test_fold(self):
        self.assertAlmostEqual(ota_folded_v2(1e-16, 40e6), 1e-16 * math.pi / 2 * 40e6)


class Loop_(unittest.TestCase):
    def test_dc_mean_follows_input(self):
        v = run(np.full(4000, 0.5), Loop()).v
        self.assertAlmostEqual(v.mean(), 0.5, delta=2e-3)
        v = run(np.full(4000, -0.3), Loop()).v
        self.assertAlmostEqual(v.mean(), -0.3, delta=2e-3)

    def test_offset_moves_the_mean_by_offset_over_vref(self):
        base = run(np.full(8000, 0.2), Loop()).v.mean()
        moved = run(np.full(8000, 0.2), Loop(offset1=5e-3)).v.mean()
        self.assertAlmostEqual(moved - base, 5e-3 / 0.5, delta=1e-3)

    def test_states_of_ideal_loop(self):
        r = run(np.full(2000, 0.5), Loop())
        self.assertLess(np.max(np.abs(r.x1)), 0.2)
        self.assertGreater(np.max(np.abs(r.x1)), 0.05)

    def test_seeded_noise_repeats(self):
        loop = Loop(noise1_v2=1e-6)
        a, b = run(np.full(500, 0.1), loop, seed=3).v, run(np.full(500, 0.1), loop, seed=3).v
        c = run(np.full(500, 0.1), loop, seed=4).v
        self.assertTrue(np.array_equal(a, b))
        self.assertFalse(np.array_equal(a, c))

    def test_garbled_inputs_raise(self):
        for u in (np.array([]), np.array([0.1, math.nan]), np.zeros((2, 2))):
            with self.assertRaises(ValueError):
                run(u, Loop())
        with self.assertRaises(ValueError):
            run(np.zeros(10), Loop(noise1_v2=-1.0))


class Decks(unittest.TestCase):
    def test_listed_subcircuits_are_left_out(self):
        with tempfile.TemporaryDirectory() as d:
            inc = Path(d) / "levels.spice"
            inc.write_text(".subckt int1 a b\nr1 a b 1k\n.ends\n.subckt int2 a b\nr2 a b 2k\n.ends\n")
            deck = Path(d) / "deck.sp"
            deck.write_text(f"title line\n.param u=0 fin=10k\n.include {inc}\n.end\n")
            body = blocks.deck_body(deck, {"int1"})
            self.assertNotIn("title line", body)
            self.assertNotIn(".end\n", body)
            self.assertIn(f".include {inc}", body)  # only $ROOT includes are written out

    def test_root_includes_are_written_out_without_listed_cells(self):
        body = blocks.deck_body(ROOT / "benches/mod_agree.sp", {"int1"})
        self.assertNotIn(".subckt int1 ", body.lower())
        self.assertIn(".subckt int2 ", body.lower())
        self.assertIn(".subckt pelsupplymod ", body.lower())
        self.assertNotIn("$ROOT", body)

    def test_parameters_are_set_where_the_deck_defines_them(self):
        body = blocks._override_params(".param u=0 ua=0.5 fin=10k\nr1 a b 1k\n", {"ua": 0.25})
        self.assertIn(".param u=0 ua=0.25 fin=10k", body)
        with self.assertRaises(blocks.SimulationError):
            blocks._override_params(".param u=0\n", {"nothere": 1})

    def test_comparator_search_reaches_its_deck(self):
        body = blocks._override_params(blocks.deck_body(ROOT / "benches/comp_trip.sp", set()),
                                       {"span": "16m", "trials": 4})
        self.assertIn(".param vpre = 20m vtest = 0 span = 16m trials = 4", body)

    def test_ota_takes_the_first_mismatch_draw(self):
        # ota1_mc must see the draw that ota1_offset sees, so the OTA is the first subcircuit in both
        for deck in ("ota1_mc", "ota1_offset"):
            body = blocks.deck_body(ROOT / f"benches/{deck}.sp", set())
            first = next(line for line in body.splitlines() if line[:1].lower() == "x")
            self.assertTrue(first.lower().startswith("xota "), deck)

    def test_comparator_takes_the_first_mismatch_draw(self):
        # the comparator must draw as it did with ideal sources on its pins, so it comes before ffsum
        lines = (ROOT / "benches/comp_trip.sp").read_text().splitlines()[1:]
        first = next(line for line in lines if line[:1].lower() == "x")
        self.assertEqual(first.lower().split()[-1], "comp", first)

    def test_figures(self):
        text = "noise\ngain_db = 61.5\n  offset_mv = -0.25\nbad = x1\nlevel = 1e-3\n"
        self.assertEqual(blocks.figures(text), {"gain_db": 61.5, "offset_mv": -0.25, "level": 1e-3})

    def test_missing_figure_fails(self):
        with self.assertRaises(blocks.SimulationError):
            corner.need({"gain_db": 60.0}, "gain_db", "pm_deg")
        with self.assertRaises(blocks.SimulationError):
            corner.need({"gain_db": math.nan}, "gain_db")

    def test_environment_is_required(self):
        saved = os.environ.pop("SIGNOFF_DIR", None)
        try:
            with self.assertRaises(blocks.SimulationError):
                blocks.run_dir()
        finally:
            if saved is not None:
                os.environ["SIGNOFF_DIR"] = saved


class Parameters(unittest.TestCase):
    def test_loop_from_block_figures(self):
        ota1 = {"gain_db": 60.0, "noise_white_nv_est": 10.0, "noise_1f_uv_est": 8.0, "beta_fu_mhz": 40.0}
        int1 = {"tau_small_ns": 10.0, "slew_large_v_us": 50.0, "dac_large_ns": 3.0}
        comp = {"offset_mv": 1.5, "hyst_mv": 0.2}
        loop, terms = corner.loop_from(110.0, ota1, None, int1, comp)
        self.assertAlmostEqual(loop.gain1, 1000.0)
        self.assertAlmostEqual(loop.tau1, 10e-9)
        self.assertAlmostEqual(loop.slew1, 50e6)
        self.assertAlmostEqual(loop.t_settle, 87e-9)
        self.assertAlmostEqual(loop.comp_offset, 1.5e-3)
        self.assertAlmostEqual(terms["ota1_white"], (10e-9) ** 2 * math.pi / 2 * 40e6)
        self.assertAlmostEqual(terms["ota1_flicker"], (8e-6) ** 2 * 128)
        self.assertAlmostEqual(loop.noise1_v2, sum(terms.values()))
        self.assertEqual(loop.gain2, math.inf)



class TestLevel(unittest.TestCase):
    def test_level_from_the_divider(self):
        from benches import selftest
        # 4 uA through each 50 ohm source: references 0.7998 / 0.3002 V at the pins
        u = selftest.level({"tp_v": 0.6749, "tn_v": 0.4251, "i_ua": 4.0})
        self.assertAlmostEqual(u, (0.6749 - 0.4251) / (0.7998 - 0.3002), places=9)
        self.assertAlmostEqual(selftest.level({"tp_v": 0.425, "tn_v": 0.675, "i_ua": 0.0}), -0.5)
        with self.assertRaises(blocks.SimulationError):
            selftest.level({"tp_v": 0.6749, "tn_v": 0.4251})


if __name__ == "__main__":
    unittest.main()
