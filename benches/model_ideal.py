import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from model.loop import Loop, run, sine, OSR
from model.spectrum import inband_powers, mean_noise_spectrum, noise_slope_db_dec

SAMPLES = 2 ** 18
AMPLITUDE = 0.5                   # -6 dBFS
SEED = 1

# First prime above the middle of each eighth of the band (bins 1 to 1024), so that the low
# harmonics stay clear of the signal and of one another.
SIGNAL_BINS = (67, 193, 331, 449, 577, 709, 839, 967)


def fail(message):
    print(f"model_ideal: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    start = time.process_time()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        fail("SIGNOFF_DIR is not set to an existing folder")

    # RECORDS
    records = []
    for signal_bin in SIGNAL_BINS:
        bits = run(sine(SAMPLES, signal_bin, AMPLITUDE), Loop(), seed=SEED).v
        if bits.shape != (SAMPLES,) or not np.all(np.abs(bits) == 1.0):
            fail(f"the loop at bin {signal_bin} gave no +1/-1 bitstream of {SAMPLES} samples")
        records.append(inband_powers(bits, signal_bin, osr=OSR))

    # FIGURES
    for signal_bin, powers in zip(SIGNAL_BINS, records):
        print(f"sqnr_bin{signal_bin}_db = {10.0 * math.log10(powers.signal / powers.noise):.3f}")

    signal = np.mean([powers.signal for powers in records])
    noise = np.mean([powers.noise for powers in records])
    average = mean_noise_spectrum([powers.spectrum for powers in records])
    slope = noise_slope_db_dec(average)
    np.savez(Path(folder) / "model_ideal_spectrum.npz", power=average.power, valid=average.valid,
             signal_bins=np.array(SIGNAL_BINS), samples=SAMPLES, osr=OSR)

    print(f"sqnr_db = {10.0 * math.log10(signal / noise):.3f}")
    print(f"slope_db_dec = {slope:.2f}")
    print(f"samples = {SAMPLES}")
    print(f"cpu_s = {time.process_time() - start:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        fail(error)
