import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, corner, spectrum
from model.loop import OSR, run, sine

SAMPLES = 2 ** 16
SIGNAL_BIN = 67
AMPLITUDE = 0.5
LIMIT_DB = 70.0                # the yield's pass mark
COMP_SEARCH = {"span": "16m", "trials": 4}   # 2 mV steps


def main():
    start = blocks.cpu_seconds()
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    if seed < 1:
        raise ValueError("SIGNOFF_SEED is not set: model_mc runs only under a row with samples")
    name, vdd, temp = blocks.corner()

    # The mismatch draw moves OTA1's offset and gain and the comparator's offset, so those are
    # simulated in every sample. Settling and OTA2's gain stay ideal here: model_sndr prints what
    # each costs at the corner (sndr_without_settling_db, sndr_without_gain_db).
    # The comparator's offset and hysteresis need only 2 mV steps here, because the loop shapes any
    # error at the quantizer like its own quantization error.
    ota1, comp = corner.ota1_sample(), corner.comp(COMP_SEARCH)
    loop, terms = corner.loop_from(temp, ota1_figures=ota1, comp_figures=comp, ota1_dc_figures=ota1)
    corner.print_loop(loop, terms)

    value = spectrum.sndr_db(run(sine(SAMPLES, SIGNAL_BIN, AMPLITUDE), loop, seed).v, SIGNAL_BIN, OSR)
    print(f"sndr_db = {value:.6g}")
    print(f"cpu_s = {blocks.cpu_seconds() - start:.3g}")
    print(f"sndr_ok = {1 if value >= LIMIT_DB else 0}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.SimulationError, ValueError, OSError) as e:
        print(f"model_mc: {e}", file=sys.stderr)
        sys.exit(1)
