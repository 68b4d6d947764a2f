"""Measurements of the pelsupplymod benches.

Each function takes waveforms (numpy arrays, transient time in seconds or AC frequency in hertz)
and returns a figure, or raises MeasureError when the input cannot give one: a missing event, a
wrong decision, too few cycles, a garbled file. A figure is never made up from a failed search.
Transient data have uneven time steps, so averages are time-weighted (trapezoidal).
"""
import numpy as np


class MeasureError(Exception):
    """The data cannot give the figure."""


# ---- reading -------------------------------------------------------------------------------------

def read_wrdata(path):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns {name: array}; the first column is the scale (time or frequency). A complex vector
    appears as two columns under one name (real, imaginary) and comes back complex.
    """
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    try:
        rows = [[float(x) for x in ln.split()] for ln in lines[1:]]
    except ValueError as e:
        raise MeasureError(f"{path}: unparsed data line ({e})") from e
    if any(len(r) != len(names) for r in rows):
        raise MeasureError(f"{path}: a data row does not have {len(names)} columns")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds nan or inf")
    out = {}
    i = 0
    while i < len(names):
        name = names[i]
        if i + 1 < len(names) and names[i + 1] == name:
            out[name] = data[:, i] + 1j * data[:, i + 1]
            i += 2
        else:
            if name in out:
                raise MeasureError(f"{path}: column {name} appears twice apart")
            out[name] = data[:, i]
            i += 1
    scale = out[names[0]]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: the scale column {names[0]} is not increasing")
    return out


def read_raw(path):
    """Read an ngspice binary rawfile (one plot) written by `write FILE vec ...`.

    Returns {name: array} with the scale (time or frequency) first; complex plots come back complex.
    """
    try:
        with open(path, "rb") as f:
            blob = f.read()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise MeasureError(f"{path}: no binary section (not a binary rawfile)")
    head = blob[:mark].decode("ascii", "replace").splitlines()
    try:
        flags = next(ln.split(":", 1)[1].strip() for ln in head if ln.startswith("Flags:"))
        nvar = int(next(ln.split(":", 1)[1] for ln in head if ln.startswith("No. Variables:")))
        npts = int(next(ln.split(":", 1)[1] for ln in head if ln.startswith("No. Points:")))
        k = next(i for i, ln in enumerate(head) if ln.startswith("Variables:"))
    except (StopIteration, ValueError) as e:
        raise MeasureError(f"{path}: garbled header") from e
    names = []
    for ln in head[k + 1:k + 1 + nvar]:
        parts = ln.split()
        if len(parts) < 3:
            raise MeasureError(f"{path}: garbled variable line {ln!r}")
        names.append(parts[1])
    if len(names) != nvar:
        raise MeasureError(f"{path}: {len(names)} variables listed, {nvar} announced")
    cplx = "complex" in flags
    width = 2 if cplx else 1
    body = blob[mark + len(b"Binary:\n"):]
    need = npts * nvar * width * 8
    if len(body) < need:
        raise MeasureError(f"{path}: {len(body)} bytes of data, {need} announced")
    data = np.frombuffer(body[:need], dtype="<f8").reshape(npts, nvar * width)
    if npts < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: fewer than two points, or nan/inf in the data")
    out = {}
    for i, n in enumerate(names):
        if cplx:
            out[n] = data[:, 2 * i] + 1j * data[:, 2 * i + 1]
        else:
            out[n] = data[:, i]
    scale = out[names[0]].real
    out[names[0]] = scale
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: the scale {names[0]} is not increasing")
    return out


def column(data, name):
    """The vector `name`; ngspice's `write` names a vector that `let` copied from a node voltage
    v(name), and one copied from a branch current i(name), so those spellings are taken too."""
    for key in (name, f"v({name})", f"i({name})"):
        if key in data:
            return data[key]
    raise MeasureError(f"column {name} is missing (have: {', '.join(data)})")


# ---- events --------------------------------------------------------------------------------------

def crossings(t, x, level, rising=True):
    """Times at which x crosses level upwards (rising) or downwards, linearly interpolated."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    above = x >= level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    x0, x1 = x[idx], x[idx + 1]
    frac = (level - x0) / (x1 - x0)
    return t[idx] + frac * (t[idx + 1] - t[idx])


def sample(t, x, at):
    """x at the times `at`, linearly interpolated; times outside the record are an error."""
    at = np.atleast_1d(np.asarray(at, float))
    if at.size and (at.min() < t[0] or at.max() > t[-1]):
        raise MeasureError("a sampling time lies outside the record")
    return np.interp(at, t, x)


def time_mean(t, x, t0, t1):
    """Time-weighted mean of x over [t0, t1]."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0:g}..{t1:g} s lies outside the record {t[0]:g}..{t[-1]:g} s")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    xx = np.concatenate((sample(t, x, t0), x[inside], sample(t, x, t1)))
    return float(np.sum(0.5 * (xx[1:] + xx[:-1]) * np.diff(tt)) / (t1 - t0))


def sample_before(t, x, edges, lead):
    """x at `lead` seconds before each edge: the value a stage holds just before an edge ends it."""
    if not lead > 0:
        raise MeasureError("the offset before the edges must be positive")
    edges = np.asarray(edges, float)
    if edges.size == 0:
        raise MeasureError("no edges to sample before")
    return sample(t, x, edges - lead)


def tap_ratio_error_pct(t, tp, tn, vrefp, vrefn, at):
    """Ratio error of a divider whose taps should sit at half the reference, read at the instants
    `at` (the sampling edges): (mean(tp - tn) - mean(vrefp - vrefn) / 2) / (mean(vrefp - vrefn) / 2),
    in per cent and signed (negative: the taps are closer together than half the reference)."""
    at = np.asarray(at, float)
    if at.size < 10:
        raise MeasureError(f"only {at.size} sampling edges for the divider's ratio")
    half = float(np.mean(sample(t, vrefp, at) - sample(t, vrefn, at))) / 2
    if half <= 0.01:
        raise MeasureError(f"the reference is {2 * half:g} V: VREFP must lie above VREFN")
    taps = float(np.mean(sample(t, tp, at) - sample(t, tn, at)))
    return (taps - half) / half * 100.0


# ---- bitstream ----------------------------------------------------------------------------------

def bits_at_edges(t, dout, clk, vdd, guard=0.1):
    """DOUT sampled at each rising CLK edge (the logic's sampling instant), as 0/1.

    A sample within guard*vdd of vdd/2 is no logic level and is an error.
    """
    edges = crossings(t, clk, vdd / 2, rising=True)
    if edges.size == 0:
        raise MeasureError("no rising clock edge")
    v = sample(t, dout, edges)
    if np.any(np.abs(v - vdd / 2) < guard * vdd):
        raise MeasureError("DOUT is between logic levels at a sampling edge")
    return edges, (v > vdd / 2).astype(int)


def dc_mean(bits, settle=20, count=200):
    """Mean of the bitstream as +-1 levels over `count` cycles after `settle` cycles (in FS)."""
    bits = np.asarray(bits)
    if bits.size < settle + count:
        raise MeasureError(f"{bits.size} cycles recorded; {settle + count} needed")
    if np.any((bits != 0) & (bits != 1)):
        raise MeasureError("bits are not 0/1")
    return float(np.mean(2 * bits[settle:settle + count] - 1))


def dc_error(bits, u, settle=20, count=200):
    """|mean output - input| in FS (use case 1)."""
    return abs(dc_mean(bits, settle, count) - u)


# ---- levels and swings ---------------------------------------------------------------------------

def peak_abs(t, x, t0, t1):
    """Largest |x| over [t0, t1]."""
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise MeasureError("no samples in the peak window")
    return float(np.max(np.abs(x[sel])))


def rms(t, x, t0, t1):
    """Time-weighted rms of x over [t0, t1]."""
    return float(np.sqrt(time_mean(t, x * x, t0, t1)))


def settle_error_pct(t, x, t_open, dt, t_final0, t_final1):
    """Settling error at t_open + dt, as a share of the step (per cent).

    The step runs from x just before t_open to the final value, the mean of x over
    [t_final0, t_final1] (a window where the integrator has long settled).
    """
    if not (t[0] < t_open < t_open + dt < t_final0 < t_final1 <= t[-1]):
        raise MeasureError("settling windows are out of order or outside the record")
    x_init = float(sample(t, x, t_open - 0.2e-9)[0])
    x_fin = time_mean(t, x, t_final0, t_final1)
    step = x_fin - x_init
    if abs(step) < 1e-6:
        raise MeasureError("no step at the integration phase")
    return abs(float(sample(t, x, t_open + dt)[0]) - x_fin) / abs(step) * 100.0, step


def _uniform(t, x, t0, t1, step):
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError("window lies outside the record")
    tg = np.arange(t0, t1, step)
    return tg, np.interp(tg, t, x)


def settle_tau(t, x, t_start, t_end, x_final, step, hi=0.2, lo=0.02, grid=0.05e-9):
    """Time constant of the settling envelope of a step: the least-squares slope of ln E against
    time, where E(t) is the largest |x - x_final| / |step| from t to t_end (so a ringing response is
    bounded, not fitted through its zero crossings), from where E falls below hi to where it falls
    below lo (under that, simulator tolerances show)."""
    if abs(step) < 1e-6:
        raise MeasureError("no step to take a time constant from")
    tg, xg = _uniform(t, x, t_start, t_end, grid)
    env = np.maximum.accumulate((np.abs(xg - x_final) / abs(step))[::-1])[::-1]
    below_hi = np.nonzero(env < hi)[0]
    below_lo = np.nonzero(env < lo)[0]
    if below_hi.size == 0 or below_lo.size == 0:
        raise MeasureError(f"the error never stays below {hi:g} and {lo:g} of the step")
    i0, i1 = below_hi[0], below_lo[0]
    if i1 - i0 < 10:
        raise MeasureError("too few points between the two error levels for a time constant")
    slope = np.polyfit(tg[i0:i1], np.log(env[i0:i1]), 1)[0]
    if slope >= 0:
        raise MeasureError("the error does not decay")
    return float(-1.0 / slope)


def slew_rate(t, x, t_start, t_end, x_final, step, window=2e-9, until=0.1, grid=0.05e-9):
    """Steepest mean slope of x towards x_final over `window`, from t_start until the error first
    falls below `until` of the step, before t_end (V/s). Feed-through that moves x away from the final value
    does not count. A linear response gives about step / tau here, so the figure is the slew rate
    where it is smaller than that, and a lower bound of it otherwise."""
    if abs(step) < 1e-6:
        raise MeasureError("no step to take a slew rate from")
    tg, xg = _uniform(t, x, t_start, t_end, grid)
    err = np.abs(xg - x_final) / abs(step)
    inside = np.nonzero(err < until)[0]
    if inside.size == 0:
        raise MeasureError(f"the error never falls below {until:g} of the step")
    n = int(round(window / grid))
    end = inside[0]
    if end <= n:
        raise MeasureError("the step is over within the slope window")
    slopes = (xg[n:end + 1] - xg[:end + 1 - n]) * np.sign(step) / (n * grid)
    return float(np.max(slopes))


# ---- comparator --------------------------------------------------------------------------------

def resolve_times(t, clk, q, vid, vdd, timed=None):
    """Per strobe: time from clk rising through vdd/2 to q crossing vdd/2 towards the decision
    that vid (the differential input at the strobe) asks for. The bench alternates the sign of vid
    so that q must move at every strobe; a strobe where q does not reach the right value before
    the next strobe (or the end of the record) is an error. With `timed` (a waveform), only strobes
    where it is above 0.5 are timed (the others prime the latch).
    """
    edges = crossings(t, clk, vdd / 2, rising=True)
    if timed is not None:
        edges = edges[sample(t, timed, edges) > 0.5]
    if edges.size == 0:
        raise MeasureError("no strobe edge")
    all_edges = crossings(t, clk, vdd / 2, rising=True)
    ends = np.array([all_edges[all_edges > e][0] if np.any(all_edges > e) else t[-1] for e in edges])
    want = sample(t, vid, edges) > 0
    out = []
    for e, end, w in zip(edges, ends, want):
        sel = (t >= e) & (t <= end)
        tc = crossings(t[sel], q[sel], vdd / 2, rising=bool(w))
        if tc.size == 0:
            raise MeasureError(f"q did not move towards {int(w)} after the strobe at {e * 1e9:.1f} ns")
        final = float(sample(t, q, end)[0]) > vdd / 2
        if final != bool(w):
            raise MeasureError(f"wrong decision at the strobe at {e * 1e9:.1f} ns")
        out.append(tc[0] - e)
    return np.array(out)


def same_side_time(t, q, qb, vdd, min_stretch=1e-9, step=20e-12):
    """Total time in stretches longer than min_stretch where q and qb sit on the same side of
    vdd/2 (a latch that loses its state); shorter stretches are a gate's transition. The record
    is resampled on a uniform grid of `step`."""
    if t[-1] - t[0] < 10 * step:
        raise MeasureError("record too short")
    tg = np.arange(t[0], t[-1], step)
    same = (np.interp(tg, t, q) > vdd / 2) == (np.interp(tg, t, qb) > vdd / 2)
    d = np.diff(np.concatenate(([0], same.astype(int), [0])))
    starts = np.nonzero(d == 1)[0]
    stops = np.nonzero(d == -1)[0]
    dur = (stops - starts) * step
    return float(dur[dur > min_stretch].sum())


# ---- AC -------------------------------------------------------------------------------------------

def _log_cross(f, mag, level=1.0):
    """First frequency where mag falls through level (log-log interpolation)."""
    above = mag >= level
    idx = np.nonzero(above[:-1] & ~above[1:])[0]
    if idx.size == 0:
        raise MeasureError("the magnitude never falls through unity in the swept range")
    i = idx[0]
    lf = np.log10(f[i:i + 2])
    lm = np.log10(mag[i:i + 2])
    return 10 ** (lf[0] + (np.log10(level) - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0])), i


def dc_gain_db(A):
    """|A| at the lowest frequency of the sweep, in dB."""
    return float(20 * np.log10(abs(A[0])))


def unity_freq(f, H):
    return float(_log_cross(np.asarray(f, float), np.abs(H))[0])


def phase_margin(f, T):
    """Phase margin (deg) of a loop gain T that is positive at low frequency: 180 + the unwrapped
    phase of T where |T| falls through 1."""
    f = np.asarray(f, float)
    ph = np.unwrap(np.angle(T))
    if abs(np.degrees(ph[0])) > 30:
        raise MeasureError(f"the loop gain is not positive at low frequency (phase {np.degrees(ph[0]):.0f} deg)")
    fc, i = _log_cross(f, np.abs(T))
    lf = np.log10(f[i:i + 2])
    pc = ph[i] + (ph[i + 1] - ph[i]) * (np.log10(fc) - lf[0]) / (lf[1] - lf[0])
    return float(180.0 + np.degrees(pc)), float(fc)


def cm_loop_gain(z11, z12, z21, z22):
    """Loop gain of a loop that closes inside a block, from the two-port impedances between the node
    that sets the loop's transconductance (port 1, the CMFB control node) and the node it drives
    (port 2, the output common mode): T = z12 (z12 - z21) / (z11 z22 - z12^2). This is Bode's
    return difference det Y / det Y0 - 1, where Y0 has the forward admittance y21 replaced by the
    reverse y12, so that only the non-reciprocal part of the transfer counts as the amplifier."""
    z11, z12, z21, z22 = (np.asarray(z, complex) for z in (z11, z12, z21, z22))
    if not (z11.shape == z12.shape == z21.shape == z22.shape) or z11.size < 2:
        raise MeasureError("the two-port impedances differ in length or hold fewer than two points")
    den = z11 * z22 - z12 * z12
    if np.any(np.abs(den) <= 1e-12 * np.abs(z11 * z22)):
        raise MeasureError("the two-port is singular (port 1 and port 2 are not independent)")
    return z12 * (z12 - z21) / den


def cm_phase_margin(f, T):
    """Phase margin (deg) of a common-mode loop gain T. A loop that is positive at low frequency is
    read as in phase_margin. A loop that is negative there has one right-half-plane pole in its open
    loop (the output common mode, with the control node held, runs away through the floating virtual
    grounds and the input pair); it is stable only if |T| > 1 there and its phase rises from 180 deg
    (one counter-clockwise turn around -1), and its margin is the phase above 180 deg left at the
    crossover. A phase that falls from 180 deg gives a negative margin."""
    f = np.asarray(f, float)
    T = np.asarray(T, complex)
    ph = np.degrees(np.unwrap(np.angle(T)))
    if abs(ph[0]) <= 30:
        return phase_margin(f, T)
    ph = ph - 360.0 * np.round((ph[0] - 180.0) / 360.0)
    if abs(ph[0] - 180.0) > 30:
        raise MeasureError(f"the loop gain is neither positive nor negative at low frequency (phase {ph[0]:.0f} deg)")
    if abs(T[0]) <= 1:
        raise MeasureError("the loop gain is negative and below unity at low frequency (positive feedback)")
    fc, i = _log_cross(f, np.abs(T))
    lf = np.log10(f[i:i + 2])
    pc = ph[i] + (ph[i + 1] - ph[i]) * (np.log10(fc) - lf[0]) / (lf[1] - lf[0])
    return float(pc - 180.0), float(fc)


# ---- power --------------------------------------------------------------------------------------

def average_power(t, pairs, t0, t1):
    """Sum over sources of the time-weighted mean of v*i over [t0, t1]; pairs = [(v, i), ...] with
    i the current delivered into the circuit."""
    if not pairs:
        raise MeasureError("no supply in the power figure")
    return sum(time_mean(t, v * i, t0, t1) for v, i in pairs)


# ---- start-up -----------------------------------------------------------------------------------

def settle_cycles(samples, tol, final_count=10):
    """Cycles until every series stays within tol of its final value (the mean of its last
    final_count samples). samples: 2-D array, one row a cycle, one column a series. Returns the
    number of cycles before the first cycle from which all stay inside."""
    s = np.asarray(samples, float)
    if s.ndim != 2 or s.shape[0] < final_count + 1:
        raise MeasureError("too few cycles to judge settling")
    final = s[-final_count:].mean(axis=0)
    inside = np.all(np.abs(s - final) <= tol, axis=1)
    if not inside[-final_count:].all():
        raise MeasureError("the series never settles inside the tolerance")
    k = s.shape[0]
    while k > 0 and inside[k - 1]:
        k -= 1
    return k


def first_inside_from(x, bound):
    """Index of the first sample from which every later sample stays <= bound."""
    x = np.asarray(x, float)
    if x.size == 0:
        raise MeasureError("no samples")
    if x[-1] > bound:
        raise MeasureError("the series ends outside the bound")
    k = x.size
    while k > 0 and x[k - 1] <= bound:
        k -= 1
    return k


def lowest_of(figures):
    """The lowest of {label: value} and its label (the phase whose margin binds). Every value must be
    finite, so that a failed run never reads as the other's figure."""
    if not figures:
        raise MeasureError("no figures to choose from")
    for label, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"figure {label} is not finite")
    label = min(figures, key=lambda k: figures[k])
    return float(figures[label]), label


def worst_from(values, ref):
    """The value farthest from ref (signed), so that a row with a lower and an upper bound sees it."""
    v = np.asarray(values, float)
    if v.size == 0:
        raise MeasureError("no values")
    return float(v[np.argmax(np.abs(v - ref))])


def strobe_delays(t, ph1, q, vdd, t0, t1):
    """Longest time from a strobe (ph1 falling through vdd/2) to q crossing vdd/2, over the cycles
    of [t0, t1] in which q moves. q that moves twice in a cycle is an error."""
    strobes = crossings(t, ph1, vdd / 2, rising=False)
    strobes = strobes[(strobes >= t0) & (strobes <= t1)]
    moves = np.sort(np.concatenate((crossings(t, q, vdd / 2, True), crossings(t, q, vdd / 2, False))))
    worst = None
    for s, e in zip(strobes[:-1], strobes[1:]):
        m = moves[(moves > s) & (moves <= e)]
        if m.size > 1:
            raise MeasureError(f"q moves {m.size} times in the cycle after {s * 1e9:.1f} ns")
        if m.size == 1:
            worst = m[0] - s if worst is None else max(worst, m[0] - s)
    if worst is None:
        raise MeasureError("q never moves in the window")
    return float(worst)


def dout_glitches(t, dout, clk, vdd, t0, t1):
    """Number of clock cycles in [t0, t1] in which DOUT crosses vdd/2 more than once."""
    edges = crossings(t, clk, vdd / 2, rising=True)
    edges = edges[(edges >= t0) & (edges <= t1)]
    moves = np.sort(np.concatenate((crossings(t, dout, vdd / 2, True), crossings(t, dout, vdd / 2, False))))
    n = 0
    for s, e in zip(edges[:-1], edges[1:]):
        if np.count_nonzero((moves > s) & (moves <= e)) > 1:
            n += 1
    return n
