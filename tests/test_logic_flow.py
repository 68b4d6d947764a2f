import importlib.util
import json
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("logic_flow", ROOT / "benches" / "logic_flow.py")
logic_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_flow)
FlowError = logic_flow.FlowError


def case(name):
    return (CASES / name).read_text()


def report(corner, setup, hold, drc=0, antenna=0):
    return {"corner": corner, "setup": setup, "hold": hold, "drc": drc, "antenna": antenna}


class CornerReport(unittest.TestCase):
    def test_slow_known(self):
        figures = logic_flow.parse_corner_report(case("logic_flow_slow.rpt"))
        self.assertEqual(figures, report("slow", 9.6168, 0.3604))

    def test_fast_known(self):
        figures = logic_flow.parse_corner_report(case("logic_flow_fast.rpt"))
        self.assertEqual(figures, report("fast", 9.8436, 0.1205))

    def test_negative(self):
        figures = logic_flow.parse_corner_report(case("logic_flow_negative.rpt"))
        self.assertEqual(figures, report("fast", -0.4210, -0.0350, drc=3, antenna=1))

    def test_missing_hold_fails(self):
        with self.assertRaisesRegex(FlowError, "hold"):
            logic_flow.parse_corner_report(case("logic_flow_no_hold.rpt"))

    def test_garbled_number_fails(self):
        with self.assertRaisesRegex(FlowError, "9.6l68"):
            logic_flow.parse_corner_report(case("logic_flow_garbled.rpt"))

    def test_missing_drc_markers_fail(self):
        with self.assertRaisesRegex(FlowError, "missing"):
            logic_flow.parse_corner_report(case("logic_flow_no_drc.rpt"))

    def test_untimed_fails(self):
        text = case("logic_flow_slow.rpt").replace("worst slack max 9.6168", "worst slack max INF")
        with self.assertRaisesRegex(FlowError, "INF"):
            logic_flow.parse_corner_report(text)

    def test_repeated_line_fails(self):
        text = case("logic_flow_slow.rpt") + "worst slack min 0.0100\n"
        with self.assertRaisesRegex(FlowError, "found 2"):
            logic_flow.parse_corner_report(text)

    def test_empty_fails(self):
        with self.assertRaises(FlowError):
            logic_flow.parse_corner_report("")


class WorstCorner(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(logic_flow.worst({"slow": 1.5, "fast": 3.0}), ("slow", 1.5))
        self.assertEqual(logic_flow.worst({"slow": 3.0, "fast": 1.5}), ("fast", 1.5))
        self.assertEqual(logic_flow.worst({"fast": 1.5, "slow": 3.0}), ("fast", 1.5))

    def test_negative_wins(self):
        self.assertEqual(logic_flow.worst({"slow": 0.2, "fast": -0.3}), ("fast", -0.3))
        self.assertEqual(logic_flow.worst({"slow": -0.3, "fast": 0.2}), ("slow", -0.3))

    def test_none_fails(self):
        with self.assertRaises(FlowError):
            logic_flow.worst({})


class Combined(unittest.TestCase):
    def test_known_run(self):
        reports = [logic_flow.parse_corner_report(case(name))
                   for name in ("logic_flow_slow.rpt", "logic_flow_fast.rpt")]
        figures = logic_flow.combine(reports)
        self.assertEqual(figures["setup_slack_ns"], 9.6168)       # slow is worse
        self.assertEqual(figures["hold_slack_ns"], 0.1205)        # fast is worse
        self.assertEqual(figures["setup_slack_fast_ns"], 9.8436)
        self.assertEqual(figures["hold_slack_slow_ns"], 0.3604)
        self.assertEqual(figures["violations"], 0)

    def test_both_orders(self):
        for slow, fast in ((2.0, -1.0), (-1.0, 2.0)):
            for order in (1, -1):
                reports = [report("slow", slow, fast), report("fast", fast, slow)][::order]
                figures = logic_flow.combine(reports)
                self.assertEqual(figures["setup_slack_ns"], -1.0)
                self.assertEqual(figures["hold_slack_ns"], -1.0)
                self.assertEqual(figures["setup_slack_slow_ns"], slow)
                self.assertEqual(figures["hold_slack_fast_ns"], slow)

    def test_violations_add(self):
        figures = logic_flow.combine([report("slow", 1, 1, drc=3, antenna=2), report("fast", 1, 1, drc=3, antenna=2)])
        self.assertEqual((figures["drc_violations"], figures["antenna_violations"], figures["violations"]), (3, 2, 5))

    def test_missing_corner_fails(self):
        with self.assertRaisesRegex(FlowError, "fast"):
            logic_flow.combine([report("slow", 1, 1)])

    def test_same_corner_twice_fails(self):
        with self.assertRaises(FlowError):
            logic_flow.combine([report("slow", 1, 1), report("slow", 2, 2)])

    def test_disagreeing_violations_fail(self):
        with self.assertRaisesRegex(FlowError, "disagree"):
            logic_flow.combine([report("slow", 1, 1, drc=1), report("fast", 1, 1, drc=0)])


class Metrics(unittest.TestCase):
    def test_known(self):
        figures = logic_flow.parse_metrics(case("logic_flow_metrics.json"))
        self.assertEqual(figures, {"cells": 262, "area_um2": 4213.04})

    def test_missing_key_fails(self):
        metrics = json.loads(case("logic_flow_metrics.json"))
        del metrics["finish__design__instance__area__stdcell"]
        with self.assertRaisesRegex(FlowError, "area"):
            logic_flow.parse_metrics(json.dumps(metrics))

    def test_garbled_value_fails(self):
        metrics = json.loads(case("logic_flow_metrics.json"))
        metrics["finish__design__instance__count__stdcell"] = "26x"
        with self.assertRaisesRegex(FlowError, "26x"):
            logic_flow.parse_metrics(json.dumps(metrics))

    def test_truncated_fails(self):
        with self.assertRaises(FlowError):
            logic_flow.parse_metrics(case("logic_flow_metrics.json")[:200])


class Runs(unittest.TestCase):
    def test_failing_command_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(FlowError, "exited with 1"):
                logic_flow.run(["false"], Path(folder) / "false.log", folder)

    def test_no_run_folder_fails(self):
        env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic_flow.py")],
                                env=env, capture_output=True, text=True, cwd=ROOT)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_DIR", result.stderr)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
