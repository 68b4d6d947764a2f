import dataclasses
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from meas import __main__ as posts
from meas import core
from model import blocks, corner, spectrum
from model.loop import OSR, run

T_CLK = 1 / 5.12e6
AMPLITUDE, SIGNAL_BIN, RECORD = 0.5, 9, 4096
F_IN = SIGNAL_BIN / RECORD / T_CLK
FIRST_EDGE, RESET_CYCLES, SETTLE = 10e-9, 2, 20
SAMPLE_DELAY = T_CLK / 2 + 3e-9
# The band of a 4096-point record holds 16 bins: with the tone's +-3 and DC's 0-2 left out, seven
# noise bins remain. The model's figure on the same record and estimator is printed beside it.
DC_BINS, HALF_WIDTH = 2, 3


def estimate(v):
    return spectrum.sndr_db(v, SIGNAL_BIN, OSR, dc_bins=DC_BINS, half_width=HALF_WIDTH)


def main():
    start = blocks.cpu_seconds()
    name, vdd, temp = blocks.corner()
    folder, _ = blocks.simulate("mod_sndr_long", "benches/mod_sndr_long.sp")
    data = core.read_raw(folder / "mod.raw")
    edges, bits = core.bits_at_edges(core.column(data, "time"), core.column(data, "dout"),
                                     core.column(data, "clk"), float(np.mean(core.column(data, "vdd"))))
    if bits.size < SETTLE + RECORD:
        raise ValueError(f"{bits.size} decisions recorded; {SETTLE + RECORD} needed")
    v = np.where(bits[SETTLE:SETTLE + RECORD] > 0, 1.0, -1.0)
    print(f"cpu_s_cycle = {posts._cpu_per_cycle(folder, edges.size):.6g}")

    figures = {"ota1": corner.ota1(), "ota2": corner.ota2(), "int1": corner.int1(), "comp": corner.comp()}
    loop, terms = corner.loop_from(temp, figures["ota1"], figures["ota2"], figures["int1"], figures["comp"])
    corner.print_loop(loop, terms)
    cycles = SETTLE + RECORD + 1
    times = FIRST_EDGE + (np.arange(cycles) + RESET_CYCLES) * T_CLK + SAMPLE_DELAY
    u = AMPLITUDE * np.sin(2 * math.pi * F_IN * times)
    # model cycle j is the deck's cycle j + 2, whose decision the logic samples at rising edge j + 3
    for label, model_loop in (("model_noiseless", dataclasses.replace(loop, noise1_v2=0.0, noise2_v2=0.0)),
                              ("model", loop)):
        mv = run(u, model_loop, seed=1).v[SETTLE - RESET_CYCLES - 1:SETTLE - RESET_CYCLES - 1 + RECORD]
        print(f"sndr_{label}_db = {estimate(mv):.6g}")
    print(f"cpu_s = {blocks.cpu_seconds() - start:.4g}")
    print(f"sndr_db = {estimate(v):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.SimulationError, posts.MeasureError, ValueError, OSError) as e:
        print(f"mod_sndr_long: {e}", file=sys.stderr)
        sys.exit(1)
