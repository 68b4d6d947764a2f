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


def main():
    start = blocks.cpu_seconds()
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    if seed < 1:
        raise ValueError("SIGNOFF_SEED is not set: model_mc runs only under a row with samples")
    name, vdd, temp = blocks.corner()

    # The mismatch draw moves OTA1's offset and gain and the comparator's offset, so those are
    # simulated in every sample. Settling and OTA2's gain stay ideal here: model_sndr prints what
    # each costs at the corner (sndr_without_settling_db, sndr_without_gain_db).
    ota1_ac, ota1_dc, comp = corner.ota1(), corner.ota1_dc(), corner.comp()
    loop, terms = corner.loop_from(temp, ota1_figures=ota1_ac, comp_figures=comp, ota1_dc_figures=ota1_dc)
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
