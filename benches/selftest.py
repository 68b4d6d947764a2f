import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

import selftest_count
from model import blocks, corner
from model.loop import run

# OTA1's worst offset sigma over the corners of its mismatch row (ota1_offset, 30 samples: 0.351 mV
# at tt, 0.36 mV at ss_hot), the figure that the self-test window is sized for.
SIGMA_OFFSET1 = 0.36e-3
OFFSETS = {"0": 0.0, "p3s": 3 * SIGMA_OFFSET1, "m3s": -3 * SIGMA_OFFSET1}


def level(tdiv_figures):
    """The test level in FS, (tp - tn)/(VREFP - VREFN), with the references at the divider's pins
    (the bench's 50 ohm sources carry the string current)."""
    tp, tn, i_ua = corner.need(tdiv_figures, "tp_v", "tn_v", "i_ua")
    drop = 50 * i_ua * 1e-6
    return (tp - tn) / ((0.8 - drop) - (0.3 + drop))


def main():
    start = blocks.cpu_seconds()
    name, vdd, temp = blocks.corner()
    figures = {"ota1": corner.ota1(), "ota2": corner.ota2(), "int1": corner.int1(), "comp": corner.comp()}
    loop, terms = corner.loop_from(temp, figures["ota1"], figures["ota2"], figures["int1"], figures["comp"])
    corner.print_loop(loop, terms)
    u = level(corner.tdiv())
    print(f"level_fs = {u:.6g}")

    work = blocks.run_dir()
    passed = 1
    for key, offset in OFFSETS.items():
        loop.offset1 = offset
        streams = []
        for sign, label in ((1, "pos"), (-1, "neg")):
            bits = run(np.full(selftest_count.STREAM_BITS, sign * u), loop, seed=1).v > 0
            path = work / f"stream_{label}_{key}.txt"
            selftest_count.write_stream(path, bits.astype(np.uint8))
            streams.append(path)
        result = selftest_count.count(*streams, work / f"rtl_{key}")
        print(f"count_pos_{key} = {result['count0']}")
        print(f"count_neg_{key} = {result['count1']}")
        passed &= result["pass0"] & result["pass1"]
    print(f"cpu_s = {blocks.cpu_seconds() - start:.3g}")
    print(f"pass = {passed}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.SimulationError, selftest_count.SimulationError, ValueError, OSError) as e:
        print(f"selftest: {e}", file=sys.stderr)
        sys.exit(1)
