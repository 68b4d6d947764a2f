"""The main job of pelsupplymod (`make`): the modulator on transistors at the typical corner, fed a
DC input of +0.5 FS and a -6 dBFS 10 kHz sine.

Runs the benches mod_dc (u = +0.5) and mod_agree side by side through `signoff sim` (transistors, tt:
the drawn blocks as extracted, the rest as schematics; mod_agree then runs the model at tt on the same
sine), prints the mean output, the bitstream's figures and the model's agreement, and writes doc/img/main_tt.png (integrator outputs and DOUT of the sine run). That PNG is a
generated file: this script is its generator.
"""
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import core  # noqa: E402

CONFIG = "signoff/pelsupplymod.toml"
RUNS = Path("build/signoff")




def start(bench, *extra):
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", "tt", *extra]
    print("$", " ".join(cmd), flush=True)
    return bench, subprocess.Popen(cmd, text=True, stdout=subprocess.PIPE, stderr=subprocess.PIPE)


def wait_all(runs, every=60):
    """Wait for the runs, printing progress every `every` seconds; stop on a simulator error, a missing
    bench line, or a row left without a value."""
    t0 = time.monotonic()
    report_at = every
    while any(p.poll() is None for _, p in runs):
        time.sleep(2)
        if time.monotonic() - t0 >= report_at:
            busy = [b for b, p in runs if p.poll() is None]
            print(f"  {report_at:5d} s: running {', '.join(busy)}", flush=True)
            report_at += every
    for bench, p in runs:
        out, err = p.communicate()
        print(out, end="")
        lines = out.splitlines()
        unmeasured = [l.split()[1].rstrip(",") for l in lines if l.startswith("row ") and "not measured" in l]
        bad = (not any(l.startswith(f"{bench} tt") for l in lines) or "ngspice:" in out
               or unmeasured)
        if bad:
            print(err, end="", file=sys.stderr)
            sys.exit(f"error: signoff sim {bench} failed")


def run_dir(bench, sub):
    d = RUNS / f"pelsupplymod.sim.{bench}" / "spec" / bench / sub
    if not (d / "mod.raw").is_file():
        sys.exit(f"error: {d}/mod.raw is missing")
    return d


def report_dc(run):
    """Mean output of the +0.5 FS DC run in folder `run`."""
    d = core.read_raw(run / "mod.raw")
    vdd = float(np.mean(core.column(d, "vdd")))
    _, bits = core.bits_at_edges(core.column(d, "time"), core.column(d, "dout"), core.column(d, "clk"), vdd)
    print(f"DC +0.5 FS (transistors, tt, mod_dc): mean output {core.dc_mean(bits):+.4f} FS over 200 cycles "
          f"after 20; ones {int(bits[20:220].sum())} of 200")


def report_sine(run):
    """Figures of the -6 dBFS sine run in folder `run`, and doc/img/main_tt.png."""
    d = core.read_raw(run / "mod.raw")
    t = core.column(d, "time")
    vdd = float(np.mean(core.column(d, "vdd")))
    edges, bits = core.bits_at_edges(t, core.column(d, "dout"), core.column(d, "clk"), vdd)
    b = bits[20:532]
    t0, t1 = edges[20], edges[532]
    print(f"-6 dBFS 10 kHz sine (transistors, tt, mod_agree): {b.size} cycles after 20, "
          f"mean {np.mean(2 * b - 1):+.4f} FS, ones {int(b.sum())}, "
          f"x1 rms {core.rms(t, core.column(d, 'x1'), t0, t1) * 1e3:.1f} mV, x1 peak {core.peak_abs(t, core.column(d, 'x1'), t0, t1) * 1e3:.1f} mV, "
          f"x2 peak {core.peak_abs(t, core.column(d, 'x2'), t0, t1) * 1e3:.1f} mV")
    # the sine that the bitstream carries: least-squares fit at 10 kHz over the record
    n = np.arange(b.size)
    w = 2 * np.pi * 10e3 / 5.12e6
    M = np.column_stack((np.sin(w * n), np.cos(w * n), np.ones(b.size)))
    coef, *_ = np.linalg.lstsq(M, 2.0 * b - 1, rcond=None)
    print(f"  10 kHz component of the bitstream: {np.hypot(coef[0], coef[1]):.3f} FS (input 0.500 FS)")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sel = (t >= t0) & (t <= t1)
    fig, ax = plt.subplots(3, 1, figsize=(7, 5.2), sharex=True)
    ax[0].plot(t[sel] * 1e6, core.column(d, "x1")[sel] * 1e3, lw=0.6)
    ax[0].set_ylabel("x1 (mV)")
    ax[1].plot(t[sel] * 1e6, core.column(d, "x2")[sel] * 1e3, lw=0.6, color="C1")
    ax[1].set_ylabel("x2 (mV)")
    te = edges[20:532]
    ax[2].step(te * 1e6, b, where="post", lw=0.4, color="C2")
    ax[2].set_ylabel("DOUT")
    ax[2].set_xlabel("time (us)")
    ax[0].set_title("pelsupplymod, transistors (int1 with OTA1 extracted), tt: -6 dBFS 10 kHz sine (bench mod_agree)", fontsize=9)
    fig.tight_layout()
    out = Path("doc/img/main_tt.png")
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=90)
    print(f"wrote {out}")


def main():
    wait_all([start("mod_dc", "--at", "u=0.5"), start("mod_agree")])
    report_dc(run_dir("mod_dc", "tt_u_0.5"))
    report_sine(run_dir("mod_agree", "tt/mod_agree"))


if __name__ == "__main__":
    main()
