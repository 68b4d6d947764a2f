"""Short tests of tools/merge_fingers.py: a known merged answer, fingers in another order, and
garbled or missing input, which must fail."""
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import merge_fingers  # noqa: E402
from merge_fingers import NetlistError, merge  # noqa: E402

EXTRACTED = (CASES / "merge_fingers_extracted.spice").read_text()
MERGED = (CASES / "merge_fingers_merged.spice").read_text()


class MergeFingers(unittest.TestCase):
    def test_known_answer(self):
        merged, summary = merge(EXTRACTED, "case")
        self.assertEqual(merged, MERGED)
        self.assertIn("6 MOS fingers into 3 devices", summary)

    def test_width_and_junctions_summed_by_net(self):
        merged, _ = merge(EXTRACTED, "case")
        line = next(l for l in merged.splitlines() if l.startswith("X0 "))
        self.assertIn("w=15u ng=3", line)
        self.assertIn("ad=3.15p pd=19.06u as=3.1p ps=17.76u", line)

    def test_finger_order_does_not_matter(self):
        lines = EXTRACTED.splitlines()
        fingers = [i for i, l in enumerate(lines) if l.split()[:1] in (["X0"], ["X1"], ["X2"])]
        swapped = list(lines)
        for i, j in zip(fingers, reversed(fingers)):
            swapped[i] = lines[j]
        self.assertNotEqual(swapped, lines)
        merged, _ = merge("\n".join(swapped) + "\n", "case")
        self.assertEqual(merged, MERGED)

    def test_continuation_lines(self):
        text = EXTRACTED.replace(" w=4u l=1u", "\n+ w=4u l=1u")
        merged, _ = merge(text, "case")
        self.assertEqual(merged, MERGED)

    def test_garbled_lines_fail(self):
        for bad in ("X7 outp inp", "Q1 a b c npn", "Cw2 outp vss lots", "X8 a b c d sg13_lv_nmos w=1u",
                    "X9 a b c d sg13_lv_nmos w=1u l=1u m=2", ".include other.spice"):
            with self.subTest(bad=bad):
                text = EXTRACTED.replace(".ends pair", bad + "\n.ends pair")
                with self.assertRaises(NetlistError):
                    merge(text, "case")

    def test_truncated_netlist_fails(self):
        with self.assertRaises(NetlistError):
            merge(EXTRACTED.replace(".ends pair\n", ""), "case")

    def test_missing_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, merge_fingers.__file__,
                                     str(Path(folder) / "none.spice"), str(Path(folder) / "out.spice")],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("error:", result.stderr)
            self.assertFalse((Path(folder) / "out.spice").exists())


if __name__ == "__main__":
    unittest.main()
