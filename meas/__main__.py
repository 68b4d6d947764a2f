"""Post scripts of the pelsupplymod benches: `python -m meas BENCH`.

Run by signoff after each run of a deck, in the project's root, with SIGNOFF_DIR set to the run's
folder. Reads what the deck wrote there, prints `name = value` figures, and exits 1 with a message on
standard error when a figure cannot be made (a check that can't run fails).
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import core
from .core import MeasureError

T_CLK = 1 / 5.12e6

# The first integrator is read 1 ns before each rising CLK edge. clkgen ends the integration phase
# (ph2 falls) 4.4-7.3 ns after that edge starts, so x1 is then at the end of a 90 ns transfer, not yet
# disturbed by the switching, and this is the one value a cycle that the model holds.
END_LEAD = 1e-9


def _dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(d)


def say(name, value, fmt="{:.6g}"):
    print(f"{name} = {fmt.format(value)}")


def _vdd_of(data):
    return float(np.mean(core.column(data, "vdd")))


# ---- block benches ------------------------------------------------------------------------------

def _open_loop(d, name="ota_ac.dat"):
    data = core.read_wrdata(d / name)
    f = core.column(data, "frequency")
    A = core.column(data, "A")
    T = core.column(data, "T")
    if not (np.iscomplexobj(A) and np.iscomplexobj(T)):
        raise MeasureError("A and T must be complex (AC analysis)")
    return f, A, T


def ota_loop(d):
    f, A, T = _open_loop(d)
    pm, fc = core.phase_margin(f, T)
    say("pm_deg", pm)
    say("fu_mhz", core.unity_freq(f, A) / 1e6)
    say("beta_fu_mhz", fc / 1e6)


def ota_ac(d):
    f, A, T = _open_loop(d)
    say("gain_db", core.dc_gain_db(A))
    ota_loop(d)
    _cm_loop(d)


def _cm_loop(d):
    cm = core.read_wrdata(d / "ota_cm.dat")
    z = [core.column(cm, n) for n in ("z11", "z12", "z21", "z22")]
    if not all(np.iscomplexobj(v) for v in z):
        raise MeasureError("z11, z12, z21 and z22 must be complex (AC analysis)")
    T_cm = core.cm_loop_gain(*z)
    pm_cm, fc_cm = core.cm_phase_margin(core.column(cm, "frequency"), T_cm)
    say("cm_pm_deg", pm_cm)
    say("cm_fc_mhz", fc_cm / 1e6)
    say("cm_gain_db", 20 * np.log10(abs(T_cm[0])))


def ota1_loop(d):
    """OTA1's differential loop in both phases of the first integrator: pm_deg is the lower margin of
    the two, pm_phase the phase that sets it (1: sampling, 2: integration). The gain, fu_mhz and
    beta_fu_mhz are the integration phase's, where the model closes OTA1's loop."""
    f, A, T = _open_loop(d)
    f1, _, T1 = _open_loop(d, "ota_ac_ph1.dat")
    pm2, fc2 = core.phase_margin(f, T)
    pm1, fc1 = core.phase_margin(f1, T1)
    pm, phase = core.lowest_of({1: pm1, 2: pm2})
    say("gain_db", core.dc_gain_db(A))
    say("pm_deg", pm)
    say("pm_phase", phase, "{:d}")
    say("pm_ph1_deg", pm1)
    say("pm_ph2_deg", pm2)
    say("fu_mhz", core.unity_freq(f, A) / 1e6)
    say("beta_fu_mhz", fc2 / 1e6)
    say("beta_fu_ph1_mhz", fc1 / 1e6)


def ota1_ac(d):
    """ota1_loop, and the common-mode loop in the integration phase."""
    ota1_loop(d)
    _cm_loop(d)


def comp_res(d):
    data = core.read_raw(d / "comp_res.raw")
    t = core.column(data, "time")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise MeasureError("SIGNOFF_VDD is not set")
    clk, q, qb, vid = (core.column(data, n) for n in ("clk", "q", "qb", "vid"))
    times = core.resolve_times(t, clk, q, vid, vdd, timed=core.column(data, "tmd"))
    say("t_ns", times.max() * 1e9)
    say("strobes", times.size, "{:d}")
    say("qqb_ns", core.same_side_time(t, q, qb, vdd) * 1e9)


def int1_settle(d):
    """Six transfers: the first only sets x1; at the row's references the second with the DAC closing
    at once and the third with it 23 ns late; a short one that sets x1 for the next; at the
    modulator's references the largest transfer of the loop and a small one."""
    data = core.read_raw(d / "int1_settle.raw")
    t = core.column(data, "time")
    vdd = _vdd_of(data)
    x1 = core.column(data, "x1")
    opens = core.crossings(t, core.column(data, "ph2"), vdd / 2, rising=True)
    dac = core.crossings(t, core.column(data, "dac"), vdd / 2, rising=True)
    if opens.size != 6 or dac.size != 6:
        raise MeasureError(f"{opens.size} integration phases and {dac.size} DAC closings; 6 each expected")
    figs = {}
    for k, name in ((1, ""), (2, "_late"), (4, "_large"), (5, "_small")):
        fin0, fin1 = opens[k] + 480e-9, opens[k] + 560e-9
        e90, step = core.settle_error_pct(t, x1, opens[k], 90e-9, fin0, fin1)
        e75, _ = core.settle_error_pct(t, x1, opens[k], dac[k] - opens[k] + 75e-9, fin0, fin1)
        figs["err" + name + "_pct"] = e90
        figs["err75" + name + "_pct"] = e75
        figs["step" + name + "_v"] = step
        figs["dac" + name + "_ns"] = (dac[k] - opens[k]) * 1e9
        if k >= 4:
            final = core.time_mean(t, x1, fin0, fin1)
            figs["tau" + name + "_ns"] = core.settle_tau(t, x1, dac[k], fin0, final, step) * 1e9
            figs["slew" + name + "_v_us"] = core.slew_rate(t, x1, dac[k], fin0, final, step) * 1e-6
    for k, v in figs.items():
        say(k, v)


# ---- modulator benches --------------------------------------------------------------------------

def _mod(d):
    data = core.read_raw(d / "mod.raw")
    t = core.column(data, "time")
    vdd = _vdd_of(data)
    edges, bits = core.bits_at_edges(t, core.column(data, "dout"), core.column(data, "clk"), vdd)
    return data, t, vdd, edges, bits


def _window(edges, settle=20, count=200):
    if edges.size < settle + count + 1:
        raise MeasureError(f"{edges.size} clock edges recorded; {settle + count + 1} needed")
    return edges[settle], edges[settle + count]


def _run_log(d):
    log = d / "run.log"
    try:
        return log.read_text(errors="replace")
    except OSError as e:
        raise MeasureError(f"cannot read {log}: {e}") from e


def _rusage(text, label):
    m = re.findall(re.escape(label) + r" = ([0-9.eE+-]+)", text)
    if not m:
        raise MeasureError(f"run.log has no '{label}' (the deck must run `rusage all`)")
    return float(m[-1])


def _cpu_per_cycle(d, cycles):
    text = _run_log(d)
    if "Total analysis time" not in text:
        raise MeasureError("run.log has no 'Total analysis time' (the deck must run `rusage time`)")
    return _rusage(text, "Total analysis time (seconds)") / cycles


def _solver_per_cycle(d, cycles):
    """Accepted and rejected time points and Newton iterations of the transient, a clock cycle."""
    text = _run_log(d)
    return {"points_per_cycle": _rusage(text, "Accepted timepoints") / cycles,
            "rejected_per_cycle": _rusage(text, "Rejected timepoints") / cycles,
            "iterations_per_cycle": _rusage(text, "Transient iterations") / cycles}


def mod_dc(d):
    data, t, vdd, edges, bits = _mod(d)
    u = float(np.mean(core.column(data, "uin")))
    say("mean_fs", core.dc_mean(bits))
    say("err_fs", core.dc_error(bits, u))
    t0, t1 = _window(edges)
    # summing-node common mode at each strobe (ph1's falling edge) in the window: the worst
    strobes = core.crossings(t, core.column(data, "ph1"), vdd / 2, rising=False)
    strobes = strobes[(strobes > t0) & (strobes < t1)]
    if strobes.size < 150:
        raise MeasureError(f"only {strobes.size} strobes in the window")
    cm = core.sample(t, core.column(data, "scm"), strobes)
    say("sum_cm_v", core.worst_from(cm, 0.25))
    # strobe to decision: from the strobe to q moving, over the cycles where q moves
    dec = core.strobe_delays(t, core.column(data, "ph1"), core.column(data, "q"), vdd, t0, t1)
    say("t_dec_ns", dec * 1e9)
    say("dout_glitches", core.dout_glitches(t, core.column(data, "dout"), core.column(data, "clk"),
                                            vdd, t0, t1), "{:d}")
    _swing(data, t, edges)
    say("cpu_s_cycle", _cpu_per_cycle(d, edges.size))
    for name, value in _solver_per_cycle(d, edges.size).items():
        say(name, value)


def _swing(data, t, edges):
    """x1_peak_v: the largest |x1| that the first integrator holds, read once a cycle at the end of
    its integration phase (END_LEAD before each rising CLK edge) over the 200 cycles after 20.
    x1_excursion_v: the largest |x1| at any instant of those cycles, which adds the feed-through of
    each charge transfer (the reference step on Cs1 reaches the output through Ci1 before OTA1
    answers); it bounds what OTA1's output stage must swing."""
    t0, t1 = _window(edges)
    held = edges[20:221]
    for name in ("x1", "x2"):
        x = core.column(data, name)
        say(f"{name}_peak_v", float(np.max(np.abs(core.sample_before(t, x, held, END_LEAD)))))
        say(f"{name}_excursion_v", core.peak_abs(t, x, t0, t1))


def _cycle_samples(t, edges, series, t_from):
    """One sample a cycle, at each rising CLK edge after t_from (the integrators hold then)."""
    e = edges[edges > t_from]
    return np.column_stack([core.sample(t, s, e) for s in series])


def mod_startup(d):
    data = core.read_raw(d / "mod.raw")
    t = core.column(data, "time")
    vdd = _vdd_of(data)
    edges = core.crossings(t, core.column(data, "clk"), vdd / 2, rising=True)
    t_ramp = float(np.mean(core.column(data, "tramp")))
    s = _cycle_samples(t, edges, [core.column(data, "cm1"), core.column(data, "cm2")], t_ramp)
    say("settle_cycles", core.settle_cycles(s, 0.020), "{:d}")
    say("cm1_v", float(s[-1, 0]))
    say("cm2_v", float(s[-1, 1]))


def mod_recover(d):
    data = core.read_raw(d / "mod.raw")
    t = core.column(data, "time")
    vdd = _vdd_of(data)
    edges = core.crossings(t, core.column(data, "clk"), vdd / 2, rising=True)
    s = _cycle_samples(t, edges, [core.column(data, "cm1"), core.column(data, "cm2")], t[0])
    n_cm = core.settle_cycles(s, 0.020)
    x1 = core.sample(t, core.column(data, "x1"), edges)
    n_x1 = core.first_inside_from(np.abs(x1), 0.3)
    say("settle_cycles", max(n_cm, n_x1), "{:d}")
    say("x1_start_v", float(x1[0]))


def mod_agree(d):
    data, t, vdd, edges, bits = _mod(d)
    t0, t1 = _window(edges, 20, 512)
    pairs = []
    for src in ("vdd", "vrefp", "vrefn", "vcm", "ibias"):
        pairs.append((core.column(data, "v_" + src), core.column(data, "i_" + src)))
    say("power_mw", core.average_power(t, pairs, t0, t1) * 1e3)
    held = core.sample_before(t, core.column(data, "x1"), edges[20:532], END_LEAD)
    say("x1_rms_v", float(np.sqrt(np.mean(held * held))))
    say("cpu_s_cycle", _cpu_per_cycle(d, edges.size))


def mod_test(d):
    """Besides the test level's error, tap_err_pct: the loaded divider's ratio error, from tp - tn at
    each sampling edge (ph1d falling) of the counted cycles against half the reference at the pins."""
    data, t, vdd, edges, bits = _mod(d)
    lvl = float(np.mean(core.column(data, "lvl")))
    say("mean_fs", core.dc_mean(bits))
    say("err_fs", core.dc_error(bits, lvl))
    t0, t1 = _window(edges)
    samples = core.crossings(t, core.column(data, "ph1d"), vdd / 2, rising=False)
    samples = samples[(samples > t0) & (samples < t1)]
    if samples.size < 195:
        raise MeasureError(f"only {samples.size} sampling edges in the 200 counted cycles")
    say("tap_err_pct", core.tap_ratio_error_pct(t, *(core.column(data, n) for n in ("tp", "tn", "vrefp", "vrefn")),
                                                samples))


BENCHES = {f.__name__: f for f in (ota_ac, ota1_ac, ota1_loop, ota_loop, comp_res, int1_settle, mod_dc,
                                   mod_startup, mod_recover, mod_agree, mod_test)}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python -m meas {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](_dir())
    except MeasureError as e:
        print(f"meas {argv[1]}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
