import tempfile
import unittest
from pathlib import Path

import numpy as np

from benches import logic_tb, selftest_count
from benches.selftest_count import COUNT_CYCLES, SETTLE_CYCLES, STREAM_BITS, SimulationError

CASES = Path(__file__).parent / "cases"


def expected_names():
    names = list(logic_tb.SEQUENCE_CHECKS) + ["model_pos", "model_neg"]
    for tag in ("pos", "neg"):
        names += [f"{tag}_bound_{label}" for label in ("below", "low", "high", "above")]
    for tag in ("pos", "neg"):
        names += [f"{tag}_{label}" for label in ("zeros", "half", "ones")]
    return names


SMALL = """PASS first: tm_sel 0, count 3072 (expected 3072)
some simulator chatter
FAIL second_one: tm_sel 1, count 3072 (expected 1024)
PASS third: test_pass low
summary: checks 3, failures 1, unknown_outputs 14
"""


class Summary(unittest.TestCase):
    def test_fault_log_known(self):
        text = (CASES / "logic_tb_fault_icarus.log").read_text()
        results, summary = logic_tb.parse_run(text)
        self.assertEqual(summary, (31, 2, 0))
        self.assertEqual([name for name, ok in results if not ok], ["pos_bound_above", "pos_ones"])
        self.assertEqual(logic_tb.tally(text, expected_names()), (2, 0))

    def test_small_known(self):
        self.assertEqual(logic_tb.tally(SMALL, ["first", "second_one", "third"]), (1, 14))

    def test_missing_or_garbled_summary(self):
        broken = {
            "missing": SMALL.replace("summary: checks 3, failures 1, unknown_outputs 14\n", ""),
            "twice": SMALL + "summary: checks 3, failures 1, unknown_outputs 14\n",
            "not a number": SMALL.replace("failures 1", "failures x"),
            "unknown as x": SMALL.replace("unknown_outputs 14", "unknown_outputs x"),
            "fewer checks": SMALL.replace("checks 3", "checks 2"),
            "failures disagree": SMALL.replace("failures 1", "failures 0"),
            "error line": SMALL.replace("some simulator chatter", "error: watchdog after 200000 cycles"),
            "garbled check": SMALL.replace("PASS third: test_pass low", "PASS Third test_pass low"),
            "empty": "",
        }
        for label, text in broken.items():
            with self.subTest(label=label), self.assertRaises(SimulationError):
                logic_tb.tally(text, ["first", "second_one", "third"])

    def test_fewer_or_reordered_checks(self):
        text = (CASES / "logic_tb_fault_icarus.log").read_text()
        lines = text.splitlines()
        short = [line for line in lines if not line.startswith("PASS neg_half:")]
        short = [line.replace("checks 31", "checks 30") for line in short]
        with self.assertRaises(SimulationError):
            logic_tb.tally("\n".join(short), expected_names())
        swapped = list(lines)
        i = next(k for k, line in enumerate(lines) if line.startswith("PASS neg_zeros:"))
        swapped[i], swapped[i + 1] = swapped[i + 1], swapped[i]
        with self.assertRaises(SimulationError):
            logic_tb.tally("\n".join(swapped), expected_names())


class Streams(unittest.TestCase):
    def test_windows(self):
        self.assertEqual(logic_tb.window(0), (3052, 3092))
        self.assertEqual(logic_tb.window(1), (1004, 1044))

    def test_half_width_from_the_rtl(self):
        self.assertEqual(logic_tb.rtl_half_width("module m #(\n  parameter int WINDOW_HALF_WIDTH = 7  // x\n"), 7)
        for text in ("parameter int WINDOW_WIDTH = 7", "parameter int WINDOW_HALF_WIDTH = 7\n"
                     "parameter int WINDOW_HALF_WIDTH = 8"):
            with self.assertRaises(SimulationError):
                logic_tb.rtl_half_width(text)

    def test_counted_stream(self):
        for ones in (1007, 3089):
            with self.subTest(ones=ones):
                bits = logic_tb.counted_stream(ones)
                self.assertEqual(len(bits), STREAM_BITS)
                self.assertEqual(selftest_count.counted_ones(bits), ones)
                self.assertTrue(np.all(bits[:SETTLE_CYCLES] == 1))
                self.assertTrue(np.all(bits[SETTLE_CYCLES + COUNT_CYCLES:] == 1))
                # a count one cycle early or late must see one more
                for shift in (-1, 1):
                    start = SETTLE_CYCLES + shift
                    self.assertEqual(int(bits[start:start + COUNT_CYCLES].sum()), ones + 1)

    def test_spread(self):
        half = logic_tb.spread(STREAM_BITS // 2, STREAM_BITS)
        self.assertEqual(selftest_count.counted_ones(half), 2048)
        self.assertEqual(int(logic_tb.spread(3, 10).sum()), 3)


class StreamCount(unittest.TestCase):
    def test_result_known(self):
        text = "chatter\nresult: pass0 1, count0 3072, pass1 0, count1 3071\nstream_tb.sv:107: $finish\n"
        self.assertEqual(selftest_count.parse_result(text),
                         {"pass0": 1, "count0": 3072, "pass1": 0, "count1": 3071})

    def test_result_missing_or_garbled(self):
        good = "result: pass0 1, count0 3072, pass1 1, count1 1024\n"
        for label, text in {"missing": "error: mod_rst not 0 after 64 cycles\n",
                            "x": good.replace("pass1 1", "pass1 x"),
                            "count x": good.replace("count0 3072", "count0 x"),
                            "twice": good + good,
                            "cut": "result: pass0 1, count0 3072\n"}.items():
            with self.subTest(label=label), self.assertRaises(SimulationError):
                selftest_count.parse_result(text)

    def test_read_stream(self):
        with tempfile.TemporaryDirectory() as tmp:
            path = Path(tmp) / "s.txt"
            bits = np.zeros(STREAM_BITS, dtype=np.uint8)
            bits[SETTLE_CYCLES:SETTLE_CYCLES + 1000] = 1
            bits[:SETTLE_CYCLES] = 1
            selftest_count.write_stream(path, bits)
            read = selftest_count.read_stream(path)
            self.assertEqual(selftest_count.counted_ones(read), 1000)
            np.testing.assert_array_equal(selftest_count.fit_stream(read[:4170])[4170:], 0)

            path.write_text(path.read_text().replace("1\n", "2\n", 1))
            with self.assertRaises(SimulationError):
                selftest_count.read_stream(path)
            path.write_text("1\n" * (SETTLE_CYCLES + COUNT_CYCLES - 1))
            with self.assertRaises(SimulationError):
                selftest_count.read_stream(path)
            with self.assertRaises(SimulationError):
                selftest_count.read_stream(Path(tmp) / "missing.txt")


if __name__ == "__main__":
    unittest.main()
