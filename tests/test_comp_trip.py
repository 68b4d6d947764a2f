import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/comp_trip.sp"
STAND_IN = ROOT / "tests/cases/comp_ideal.spice"
NETWORK = ROOT / "tests/cases/ffsum_ideal.spice"
FIGURES = ("trip_after_high_mv", "trip_after_low_mv", "offset_mv", "hyst_mv")
STEP_MV = 30 / 2 ** 8  # +-15 mV halved eight times


def run_deck(off, h, knet=0.3, vnet=1e-3, stand_in=True):
    """comp_trip.sp on the stand-in comparator and network: (return code, {figure: value}, output).
    The network's gain knet differs from the capacitor ratio and its offset vnet is not zero, so
    that the figures must be read at the comparator's inputs."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise AssertionError("ngspice is not on PATH")
    lines = [line for line in DECK.read_text().splitlines(keepends=True)
             if not re.match(r"\s*\.include\s+\$ROOT/spice/ffsum\.spice", line, re.I)]
    head = f".param vdd = 1.2 off = {off} h = {h} knet = {knet} vnet = {vnet}\n" + NETWORK.read_text()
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

    def test_trip_is_read_at_the_comparator_whatever_the_network(self):
        for knet, vnet in ((0.6, -2e-3), (0.25, 0.5e-3)):
            rc, f, text = run_deck(4e-3, 0.5e-3, knet=knet, vnet=vnet)
            self.assertEqual(rc, 0, text)
            self.assertAlmostEqual(f["offset_mv"], 4.0, delta=STEP_MV)
            self.assertAlmostEqual(f["hyst_mv"], 0.5, delta=STEP_MV)

    def test_network_without_gain_fails(self):
        rc, f, text = run_deck(3e-3, 0, knet=0)
        self.assertNotEqual(rc, 0, text)
        self.assertIn("error: summing network gain", text)
        self.assertNotIn("offset_mv", f)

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
