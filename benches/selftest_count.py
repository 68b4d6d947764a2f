import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "selftest.sv"
STREAM_TB = ROOT / "rtl" / "tb" / "stream_tb.sv"

SETTLE_CYCLES = 64
COUNT_CYCLES = 4096
STREAM_BITS = SETTLE_CYCLES + COUNT_CYCLES + 32

RESULT = re.compile(r"result: pass0 ([01]), count0 (\d+), pass1 ([01]), count1 (\d+)")


class SimulationError(Exception):
    pass


# ---- STREAMS ----

def read_stream(path):
    """Bits of a stream file, one '0' or '1' a line; it must cover the settling and counted cycles."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such stream file")
    lines = path.read_text().split()
    bad = [line for line in lines if line not in ("0", "1")]
    if bad:
        raise SimulationError(f"{path}: {bad[0]!r} is not a bit")
    if len(lines) < SETTLE_CYCLES + COUNT_CYCLES:
        raise SimulationError(f"{path}: {len(lines)} bits, fewer than the {SETTLE_CYCLES + COUNT_CYCLES} "
                              "settling and counted cycles")
    return np.array([line == "1" for line in lines], dtype=np.uint8)


def fit_stream(bits):
    """The stream cut or padded with zeros to the testbench's STREAM_BITS; the bits past the
    counted cycles are never counted."""
    out = np.zeros(STREAM_BITS, dtype=np.uint8)
    n = min(len(bits), STREAM_BITS)
    out[:n] = bits[:n]
    return out


def write_stream(path, bits):
    Path(path).write_text("".join("1\n" if b else "0\n" for b in bits))


def counted_ones(bits):
    return int(np.sum(bits[SETTLE_CYCLES:SETTLE_CYCLES + COUNT_CYCLES]))


# ---- TOOLS ----

def run_tool(cmd, log, cwd=None):
    """Run one tool into its log; a missing tool, a non-zero exit or a signal raises."""
    if shutil.which(str(cmd[0])) is None:
        raise SimulationError(f"{cmd[0]} is not on PATH")
    with open(log, "w") as out:
        p = subprocess.run([str(c) for c in cmd], cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL)
    text = Path(log).read_text()
    if p.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise SimulationError(f"{cmd[0]} exited with {p.returncode} (log {log}):\n{tail}")
    return text


def parse_result(text):
    """The stream testbench's single result line as a dict; none, two, or an unknown value raises."""
    lines = text.splitlines()
    errors = [line for line in lines if line.startswith("error:")]
    if errors:
        raise SimulationError(f"stream_tb: {errors[0]}")
    found = [RESULT.fullmatch(line.strip()) for line in lines if line.startswith("result:")]
    if len(found) != 1 or found[0] is None:
        raise SimulationError(f"expected one result line of stream_tb, found {len(found)} or a garbled one")
    m = found[0]
    return {"pass0": int(m[1]), "count0": int(m[2]), "pass1": int(m[3]), "count1": int(m[4])}


# ---- COUNT ----

def count(stream0_path, stream1_path, workdir):
    """Test mode at tm_sel 0 on the first stream, then test_sel changed to 1 for the second:
    {"pass0", "pass1"} as 0 or 1 and {"count0", "count1"} from the counter at the end of each."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for k, path in enumerate((stream0_path, stream1_path)):
        write_stream(workdir / f"stream{k}.txt", fit_stream(read_stream(path)))

    image = workdir / "stream_tb.vvp"
    run_tool(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image, "-s", "stream_tb",
              STREAM_TB, RTL], workdir / "stream_tb.compile.log")
    text = run_tool(["vvp", "-n", image, "+stream0=stream0.txt", "+stream1=stream1.txt"],
                    workdir / "stream_tb.log", cwd=workdir)
    return parse_result(text)
