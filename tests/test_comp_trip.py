import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/comp_trip.sp"
STAND_IN = ROOT / "tests/cases/comp_ideal.spice"
FIGURES = ("trip_after_high_mv", "trip_after_low_mv", "offset_mv", "hyst_mv")
STEP_MV = 30 / 2 ** 8  # +-15 mV halved eight times


def run_deck(off, h, stand_in=True):
    """comp_trip.sp on the stand-in comparator: (return code, {figure: value}, output)."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise AssertionError("ngspice is not on PATH")
    lines = DECK.read_text().splitlines(keepends=True)
    head = f".param vdd = 1.2 off = {off} h = {h}\n"
    if stand_in:
        head += STAND_IN.read_text()
    with tempfile.TemporaryDirectory() as tmp:
        deck = Path(tmp) / "run.sp"
        deck.write_text(lines[0] + head + "".join(lines[1:]))
        out = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp, capture_output=True, text=True,
                             timeout=60)
    text = out.stdout + out.stderr
    found = {}
    for name in FIGURES:
        m = re.search(rf"^{name} = (\S+)$", text, re.M)
        if m:
            found[name] = float(m.group(1))
    return out.returncode, found, text


class Bisection(unittest.TestCase):
    def test_positive_offset_with_hysteresis(self):
        rc, f, text = run_deck(3e-3, 0.5e-3)
        self.assertEqual(rc, 0, text)
        self.assertAlmostEqual(f["trip_after_high_mv"], 2.5, delta=STEP_MV)
        self.assertAlmostEqual(f["trip_after_low_mv"], 3.5, delta=STEP_MV)
        self.assertAlmostEqual(f["offset_mv"], 3.0, delta=STEP_MV)
        self.assertAlmostEqual(f["hyst_mv"], 0.5, delta=STEP_MV)

    def test_negative_offset_keeps_its_sign(self):
        rc, f, text = run_deck(-5e-3, 0)
        self.assertEqual(rc, 0, text)
        self.assertAlmostEqual(f["offset_mv"], -5.0, delta=STEP_MV)
        self.assertAlmostEqual(f["hyst_mv"], 0.0, delta=STEP_MV)

    def test_trip_outside_the_span_fails(self):
        for off in (20e-3, -20e-3):
            rc, f, text = run_deck(off, 0)
            self.assertNotEqual(rc, 0, text)
            self.assertIn("error: trip point outside", text)
            self.assertNotIn("offset_mv", f)

    def test_missing_comparator_gives_no_figure(self):
        rc, f, text = run_deck(0, 0, stand_in=False)
        self.assertNotEqual(rc, 0, text)
        self.assertEqual(f, {})


if __name__ == "__main__":
    unittest.main()
