import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import plots  # noqa: E402
from plots import PlotError  # noqa: E402

PARAMETER_LINES = """param_gain1_db = 60
param_gain2_db = inf
param_tau1_ns = 12.5
param_slew1_v_us = 40
param_t_settle_ns = 87
param_offset1_mv = -0.25
param_comp_offset_mv = 1.5
param_comp_hyst_mv = -0.02
param_noise1_uv_est = 200
param_noise2_uv_est = 400
noise_ktc1_inband_uv = 12.259
sndr_db = 80.25
"""


def write(folder, name, text):
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


class WorstCorner(unittest.TestCase):
    def test_lowest_in_both_orders(self):
        self.assertEqual(plots.worst_corner({"tt": 81.0, "ss_hot": 79.5, "ff_cold": 80.0}), "ss_hot")
        self.assertEqual(plots.worst_corner({"ff_cold": 80.0, "ss_hot": 79.5, "tt": 81.0}), "ss_hot")
        self.assertEqual(plots.worst_corner({"tt": 79.5, "ss_hot": 81.0}), "tt")
        self.assertEqual(plots.worst_corner({"ss_hot": 81.0, "tt": 79.5}), "tt")

    def test_none(self):
        with self.assertRaises(PlotError):
            plots.worst_corner({})


class LoopFromLog(unittest.TestCase):
    def loop(self, text):
        with tempfile.TemporaryDirectory() as folder:
            log = write(folder, "command.log", text)
            return plots.loop_from_figures(plots.read_figures(log), log)

    def test_values_and_units(self):
        loop = self.loop(PARAMETER_LINES)
        self.assertAlmostEqual(loop.gain1, 1000.0, places=9)
        self.assertEqual(loop.gain2, math.inf)
        self.assertAlmostEqual(loop.tau1, 12.5e-9, delta=1e-18)
        self.assertAlmostEqual(loop.slew1, 40e6, delta=1e-3)
        self.assertAlmostEqual(loop.t_settle, 87e-9, delta=1e-18)
        self.assertAlmostEqual(loop.offset1, -0.25e-3, delta=1e-15)
        self.assertAlmostEqual(loop.comp_offset, 1.5e-3, delta=1e-15)
        self.assertAlmostEqual(loop.comp_hyst, -0.02e-3, delta=1e-15)
        self.assertAlmostEqual(loop.noise1_v2, 4e-8, delta=1e-20)
        self.assertAlmostEqual(loop.noise2_v2, 16e-8, delta=1e-20)

    def test_missing_line(self):
        with self.assertRaises(PlotError):
            self.loop(PARAMETER_LINES.replace("param_noise1_uv_est = 200\n", ""))

    def test_garbled_line(self):
        with self.assertRaises(PlotError):
            self.loop(PARAMETER_LINES.replace("param_tau1_ns = 12.5", "param_tau1_ns = 12.5 ns"))

    def test_bad_values(self):
        for old, new in (("param_tau1_ns = 12.5", "param_tau1_ns = nan"),
                         ("param_offset1_mv = -0.25", "param_offset1_mv = inf"),
                         ("param_noise2_uv_est = 400", "param_noise2_uv_est = -400")):
            with self.subTest(new=new), self.assertRaises(PlotError):
                self.loop(PARAMETER_LINES.replace(old, new))

    def test_missing_log(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(PlotError):
            plots.read_figures(Path(folder) / "command.log")


class Where(unittest.TestCase):
    def test_places(self):
        self.assertEqual(plots.parse_where("tt u=-0.8"), ("tt", {"u": -0.8}, ""))
        self.assertEqual(plots.parse_where("ss_hot u=0.5 sample 2"), ("ss_hot", {"u": 0.5}, "sample 2"))
        self.assertEqual(plots.parse_where("ff_cold"), ("ff_cold", {}, ""))
        self.assertEqual(plots.parse_where("ss_hot, mean of 200 samples"),
                         ("ss_hot", {}, "mean of 200 samples"))
        self.assertEqual(plots.sample_count("mean of 200 samples"), 200)

    def test_garbled(self):
        for text in ("", "u=0.5", "tt u=low", "tt u=", "tt x1, mean of 3 samples"):
            with self.subTest(text=text), self.assertRaises(PlotError):
                plots.parse_where(text)
        with self.assertRaises(PlotError):
            plots.sample_count("mean of some samples")


class DcError(unittest.TestCase):
    VALUES = "row,where,value,unit,netlist\n" \
             "main_tt,tt u=-0.8,0.01,FS,schematic\nmain_tt,tt u=0.8,0.02,FS,schematic\n" \
             "dc_transfer,ss_hot u=0.5,0.01,FS,schematic\n"

    def points(self, values, means):
        with tempfile.TemporaryDirectory() as folder:
            spec = Path(folder)
            for where, mean in means.items():
                write(spec, f"mod_dc/{where}/post.log", f"mean_fs = {mean}\nerr_fs = 0\n")
            rows = plots.read_values(write(spec, "values.csv", values))
            return plots.dc_inputs(spec, rows)

    def test_signed(self):
        points = self.points(self.VALUES, {"tt_u_-0.8": -0.79, "tt_u_0.8": 0.78, "ss_hot_u_0.5": 0.51})
        self.assertAlmostEqual(points[("tt", -0.8)], 0.01, places=9)
        self.assertAlmostEqual(points[("tt", 0.8)], -0.02, places=9)
        self.assertAlmostEqual(points[("ss_hot", 0.5)], 0.01, places=9)

    def test_disagreeing_or_missing(self):
        with self.assertRaises(PlotError):
            self.points(self.VALUES, {"tt_u_-0.8": -0.77, "tt_u_0.8": 0.78, "ss_hot_u_0.5": 0.51})
        with self.assertRaises(PlotError):
            self.points(self.VALUES, {"tt_u_-0.8": -0.79, "tt_u_0.8": 0.78})
        with self.assertRaises(PlotError):
            self.points(self.VALUES.replace("0.02,FS", "two,FS"), {"tt_u_-0.8": -0.79, "tt_u_0.8": 0.78})


if __name__ == "__main__":
    unittest.main()
