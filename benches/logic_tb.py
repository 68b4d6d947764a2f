import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.selftest_count import (  # noqa: E402
    COUNT_CYCLES, RTL, SETTLE_CYCLES, STREAM_BITS, SimulationError, counted_ones, run_tool, write_stream)

TESTBENCH = ROOT / "rtl" / "tb" / "selftest_tb.sv"

# The windows of the logic: centre and half-width in ones over the counted cycles, inclusive. The
# half-width is read from the RTL's parameter, so that the bench follows the sized window; the
# centres are the ideal counts and stay the bench's own.
CENTRES = {0: 3072, 1: 1024}


def rtl_half_width(text):
    found = re.findall(r"parameter\s+int\s+WINDOW_HALF_WIDTH\s*=\s*(\d+)", text)
    if len(found) != 1:
        raise SimulationError(f"{RTL}: no single WINDOW_HALF_WIDTH parameter")
    return int(found[0])


WINDOW_HALF_WIDTH = rtl_half_width(RTL.read_text())
LEVELS = {0: ("pos", 0.5), 1: ("neg", -0.5)}

# Checks the testbench runs before the stream cases, in its order.
SEQUENCE_CHECKS = [
    "powerup_mod_rst_async", "powerup_mod_rst_cycles", "powerup_tm_en_low", "powerup_pass_low",
    "tm_en_two_flops", "entry_mod_rst", "level_change_first_pass", "pass_holds", "tm_sel_two_flops",
    "level_change_clears_pass", "level_change_mod_rst", "level_change_second_fails",
    "exit_clears_pass", "reset_in_test_mode", "powerup_test_mode_pass",
]

CHECK = re.compile(r"(PASS|FAIL) ([a-z0-9_]+): .*")
SUMMARY = re.compile(r"summary: checks (\d+), failures (\d+), unknown_outputs (\d+)")


def window(sel):
    return CENTRES[sel] - WINDOW_HALF_WIDTH, CENTRES[sel] + WINDOW_HALF_WIDTH


# ---- STREAMS ----

def spread(ones, length):
    """`ones` ones spread evenly over `length` bits."""
    k = np.arange(length + 1) * ones // length
    return np.diff(k).astype(np.uint8)


def counted_stream(ones):
    """Exactly `ones` ones in the counted cycles, with zeros at both ends of the count and ones
    everywhere outside it, so that a count shifted by a cycle either way gains one."""
    bits = np.ones(STREAM_BITS, dtype=np.uint8)
    bits[SETTLE_CYCLES] = 0
    bits[SETTLE_CYCLES + COUNT_CYCLES - 1] = 0
    bits[SETTLE_CYCLES + 1:SETTLE_CYCLES + COUNT_CYCLES - 1] = spread(ones, COUNT_CYCLES - 2)
    return bits


def model_stream(u):
    from model.loop import Loop, run
    v = np.asarray(run(np.full(STREAM_BITS, u), Loop(), seed=1).v)
    if v.shape != (STREAM_BITS,) or not np.all(np.abs(v) == 1.0):
        raise SimulationError(f"the model's stream at {u:+} FS is not {STREAM_BITS} decisions of +-1")
    return (v > 0).astype(np.uint8)


def stream_cases():
    """(name, bits, tm_sel, expected test_pass) for every stream case."""
    cases = []
    for sel, (tag, u) in LEVELS.items():
        cases.append((f"model_{tag}", model_stream(u), sel, 1))
    for sel, (tag, _) in LEVELS.items():
        low, high = window(sel)
        for label, ones in (("below", low - 1), ("low", low), ("high", high), ("above", high + 1)):
            cases.append((f"{tag}_bound_{label}", counted_stream(ones), sel, int(low <= ones <= high)))
    for sel, (tag, _) in LEVELS.items():
        low, high = window(sel)
        for label, bits in (("zeros", np.zeros(STREAM_BITS, dtype=np.uint8)),
                            ("half", spread(STREAM_BITS // 2, STREAM_BITS)),
                            ("ones", np.ones(STREAM_BITS, dtype=np.uint8))):
            cases.append((f"{tag}_{label}", bits, sel, int(low <= counted_ones(bits) <= high)))
    return cases


# ---- RESULTS ----

def parse_run(text):
    """(name, passed) of every check and the summary's (checks, failures, unknown_outputs); a
    missing, repeated or garbled summary, or one that disagrees with the check lines, raises."""
    results = []
    summaries = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(("PASS ", "FAIL ")):
            m = CHECK.fullmatch(line)
            if m is None:
                raise SimulationError(f"garbled check line: {line!r}")
            results.append((m[2], m[1] == "PASS"))
        elif line.startswith("summary:"):
            m = SUMMARY.fullmatch(line)
            if m is None:
                raise SimulationError(f"garbled summary line: {line!r}")
            summaries.append(tuple(int(g) for g in m.groups()))
        elif line.startswith("error:"):
            raise SimulationError(f"testbench: {line}")
    if len(summaries) != 1:
        raise SimulationError(f"expected one summary line, found {len(summaries)}")
    checks, failures, unknown = summaries[0]
    failed = sum(1 for _, passed in results if not passed)
    if checks != len(results) or failures != failed:
        raise SimulationError(f"summary says {checks} checks and {failures} failures, the lines give "
                              f"{len(results)} and {failed}")
    return results, summaries[0]


def tally(text, expected):
    """Failures and unknown outputs of one run that must have run exactly the checks `expected`."""
    results, (_, failures, unknown) = parse_run(text)
    names = [name for name, _ in results]
    if names != list(expected):
        missing = sorted(set(expected) - set(names))
        extra = sorted(set(names) - set(expected))
        raise SimulationError(f"ran {len(names)} checks of {len(expected)} expected "
                              f"(missing {missing}, unexpected {extra}, or out of order)")
    return failures, unknown


# ---- SIMULATORS ----

def icarus(out, plusargs):
    work = out / "icarus"
    work.mkdir(exist_ok=True)
    image = work / "selftest_tb.vvp"
    run_tool(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image, "-s", "selftest_tb",
              TESTBENCH, RTL], work / "compile.log")
    return run_tool(["vvp", "-n", image, *plusargs], work / "run.log", cwd=out)


def verilator(out, plusargs):
    work = out / "verilator"
    work.mkdir(exist_ok=True)
    run_tool(["verilator", "--binary", "--timing", "-j", "2", "--timescale", "1ns/1ps",
              "--top-module", "selftest_tb", "-Mdir", work / "obj", "-o", "selftest_tb",
              TESTBENCH, RTL], work / "compile.log")
    return run_tool([work / "obj" / "selftest_tb", *plusargs], work / "run.log", cwd=out)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("error: SIGNOFF_DIR is not set")
    out = Path(os.environ["SIGNOFF_DIR"]).resolve()
    out.mkdir(parents=True, exist_ok=True)

    # stream files, named relative to the run folder
    cases = stream_cases()
    lines = []
    for name, bits, sel, expect in cases:
        write_stream(out / f"{name}.txt", bits)
        lines.append(f"{name} {name}.txt {sel} {expect} {counted_ones(bits)}\n")
    (out / "cases.txt").write_text("".join(lines))
    pos_bits = next(bits for name, bits, *_ in cases if name == "model_pos")
    plusargs = ["+cases=cases.txt", "+pos_stream=model_pos.txt",
                f"+pos_count={counted_ones(pos_bits)}"]
    expected = SEQUENCE_CHECKS + [name for name, *_ in cases]

    failures = {}
    unknown = {}
    for tool, simulate in (("icarus", icarus), ("verilator", verilator)):
        text = simulate(out, plusargs)
        for line in text.splitlines():
            if line.startswith(("PASS ", "FAIL ")):
                print(f"{tool} {line}")
        failures[tool], unknown[tool] = tally(text, expected)

    print(f"failures = {failures['icarus'] + failures['verilator']}")
    print(f"failures_icarus = {failures['icarus']}")
    print(f"failures_verilator = {failures['verilator']}")
    print(f"checks = {len(expected)}")
    # Verilator has two states only, so unknown outputs are Icarus's
    print(f"unknown_outputs = {unknown['icarus']}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ImportError, OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)
