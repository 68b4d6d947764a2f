import dataclasses
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from model import blocks, corner, spectrum
from model.loop import OSR, run, sine

SAMPLES = 2 ** 16
SIGNAL_BIN = 67                # 5.23 kHz: its third harmonic falls in band and counts as distortion
AMPLITUDE = 0.5                # -6 dBFS
SEED = 1


def sndr(loop, seed=SEED):
    return spectrum.sndr_db(run(sine(SAMPLES, SIGNAL_BIN, AMPLITUDE), loop, seed).v, SIGNAL_BIN, OSR)


def main():
    start = blocks.cpu_seconds()
    name, vdd, temp = blocks.corner()
    figures = {"ota1": corner.ota1(), "ota2": corner.ota2(), "int1": corner.int1(), "comp": corner.comp()}
    loop, terms = corner.loop_from(temp, figures["ota1"], figures["ota2"], figures["int1"], figures["comp"])
    corner.print_loop(loop, terms)

    result = run(sine(SAMPLES, SIGNAL_BIN, AMPLITUDE), loop, SEED)
    value = spectrum.sndr_db(result.v, SIGNAL_BIN, OSR)
    np.savez(blocks.run_dir() / "model_sndr.npz", v=result.v, x1=result.x1, signal_bin=SIGNAL_BIN)

    # each term alone taken out, to show what it costs
    without = {
        "noise": dataclasses.replace(loop, noise1_v2=0.0, noise2_v2=0.0),
        "gain": dataclasses.replace(loop, gain1=math.inf, gain2=math.inf),
        "settling": dataclasses.replace(loop, tau1=0.0, slew1=math.inf, t_settle=math.inf),
        "comp": dataclasses.replace(loop, comp_offset=0.0, comp_hyst=0.0),
    }
    for term, other in without.items():
        print(f"sndr_without_{term}_db = {sndr(other):.6g}")
    print(f"x1_peak_v = {np.max(np.abs(result.x1)):.6g}")
    print(f"x1_rms_v = {spectrum.rms(result.x1):.6g}")
    print(f"samples = {SAMPLES}")
    print(f"cpu_s = {blocks.cpu_seconds() - start:.3g}")
    print(f"sndr_db = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.SimulationError, ValueError, OSError) as e:
        print(f"model_sndr: {e}", file=sys.stderr)
        sys.exit(1)
