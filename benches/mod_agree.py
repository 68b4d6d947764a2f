import dataclasses
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from meas import __main__ as posts
from model import blocks, corner, spectrum
from model.loop import run

T_CLK = 1 / 5.12e6
AMPLITUDE, F_IN = 0.5, 10e3          # as the deck's ua and fin
FIRST_EDGE = 10e-9                   # the deck's first rising CLK edge
RESET_CYCLES = 2                     # RST falls at 400 ns, on the third rising edge
SAMPLE_DELAY = T_CLK / 2 + 3e-9      # int1's input sample: ph1d falling, just after CLK falls
HELD = slice(20, 532)                # rising edges at which the transistors' x1 is read


def main():
    start = blocks.cpu_seconds()
    name, vdd, temp = blocks.corner()
    folder, _ = blocks.simulate("mod_agree", "benches/mod_agree.sp")
    transistors = blocks.post(posts.mod_agree, folder)
    for key in ("power_mw", "x1_rms_v", "cpu_s_cycle"):
        corner.need(transistors, key)
    print(f"cpu_s_cycle = {transistors['cpu_s_cycle']:.6g}")
    print(f"x1_rms_v = {transistors['x1_rms_v']:.6g}")

    figures = {"ota1": corner.ota1(), "ota2": corner.ota2(), "int1": corner.int1(), "comp": corner.comp()}
    loop, terms = corner.loop_from(temp, figures["ota1"], figures["ota2"], figures["int1"], figures["comp"])
    # ngspice's transient is noiseless, so the model is compared without its noise
    loop = dataclasses.replace(loop, noise1_v2=0.0, noise2_v2=0.0)
    corner.print_loop(loop, {})

    # Model cycle j is the deck's cycle j + 2 (the first two are held in reset); its x1 after the
    # transfer is the one the transistors hold at rising edge j + 3.
    cycles = HELD.stop - RESET_CYCLES
    times = FIRST_EDGE + (np.arange(cycles) + RESET_CYCLES) * T_CLK + SAMPLE_DELAY
    result = run(AMPLITUDE * np.sin(2 * math.pi * F_IN * times), loop, seed=1)
    held = result.x1[HELD.start - RESET_CYCLES - 1:HELD.stop - RESET_CYCLES - 1]
    model_rms = spectrum.rms(held)
    print(f"x1_rms_model_v = {model_rms:.6g}")
    print(f"cpu_s = {blocks.cpu_seconds() - start:.4g}")
    print(f"power_mw = {transistors['power_mw']:.6g}")
    print(f"x1_rms_err_pct = {abs(model_rms - transistors['x1_rms_v']) / transistors['x1_rms_v'] * 100:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.SimulationError, posts.MeasureError, ValueError, OSError) as e:
        print(f"mod_agree: {e}", file=sys.stderr)
        sys.exit(1)
