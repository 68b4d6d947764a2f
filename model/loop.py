import math
from dataclasses import dataclass, asdict

import numpy as np

K_BOLTZMANN = 1.380649e-23
F_CLK = 5.12e6
OSR = 128


@dataclass
class Loop:
    """The feed-forward MOD2 with extra input feed-in, in volts (differential).

        x1[n+1] = p1 x1[n] + settle(k1 (u[n] Vref + e1[n] + vos1 - v[n] Vref))
        x2[n+1] = p2 x2[n] + k2 (x1[n] + e2[n])
        y[n]    = u[n] Vref + (2/k1) x1[n] + (1/(k1 k2)) x2[n]
        v[n]    = sgn(y[n]/19 - vos_comp + hyst v[n-1])

    With the defaults every term beyond the ideal loop is off."""
    vref: float = 0.5             # FS, differential (V)
    k1: float = 0.25              # Cs1 / Ci1
    k2: float = 0.4               # Cs2 / Ci2
    gain1: float = math.inf       # OTA1 DC gain (V/V)
    gain2: float = math.inf       # OTA2 DC gain (V/V)
    tau1: float = 0.0             # int1 small-step time constant (s)
    slew1: float = math.inf       # int1 differential output slew rate (V/s)
    t_settle: float = math.inf    # DAC closing to the end of the transfer (s)
    offset1: float = 0.0          # OTA1 input-referred offset (V)
    comp_offset: float = 0.0      # comparator offset at its inputs (V)
    comp_hyst: float = 0.0        # comparator hysteresis at its inputs, half-width (V)
    noise1_v2: float = 0.0        # input-referred noise of int1 a sample (V^2)
    noise2_v2: float = 0.0        # int2's input noise a sample, in x1 volts (V^2)
    sum_units: float = 19.0       # summing capacitors in units, 1 + 8 + 10

    def leak1(self):
        return 1.0 - 1.0 / self.gain1

    def leak2(self):
        return 1.0 - 1.0 / self.gain2

    def as_dict(self):
        return asdict(self)


@dataclass
class Result:
    v: np.ndarray                 # decisions, +1 or -1
    x1: np.ndarray                # int1's output held at the end of each transfer (V)
    x2: np.ndarray                # int2's output (V)
    y: np.ndarray                 # the summed value before the comparator, in volts of u


def settled(step, tau, slew, t):
    """Where an output asked to move by `step` is after `t`: slewing at `slew` until the rest is
    within slew x tau, then a single pole."""
    if t == math.inf or (tau == 0.0 and slew == math.inf):
        return step
    size = abs(step)
    knee = slew * tau
    if size <= knee:
        rest = size * math.exp(-t / tau) if tau > 0.0 else 0.0
    else:
        t_slew = (size - knee) / slew
        if t_slew >= t:
            rest = size - slew * t
        else:
            rest = knee * math.exp(-(t - t_slew) / tau) if tau > 0.0 else 0.0
    return math.copysign(size - rest, step)


def ktc_v2(capacitance, temp_c):
    """kT/C a sample, differential, of a capacitor pair sampled in one phase and discharged in the
    other: 2 x 2kT/C."""
    return 4.0 * K_BOLTZMANN * (temp_c + 273.15) / capacitance


def ota_folded_v2(white_v2_hz, beta_fu_hz):
    """A white input noise density sampled by the integrator: folded into one sample over the
    closed-loop noise bandwidth (pi/2) beta fu."""
    return white_v2_hz * math.pi / 2.0 * beta_fu_hz


def run(u, loop, seed=1, x1_start=0.0, x2_start=0.0):
    """The loop over the inputs u (FS, one a cycle). Noise comes from numpy's generator seeded
    with `seed`."""
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or u.size == 0 or not np.all(np.isfinite(u)):
        raise ValueError("the input must be a non-empty 1-D array of finite values")
    if loop.noise1_v2 < 0 or loop.noise2_v2 < 0 or loop.k1 <= 0 or loop.k2 <= 0 or loop.vref <= 0:
        raise ValueError("noise variances must be >= 0 and k1, k2, vref > 0")
    n = u.size
    rng = np.random.default_rng(seed)
    e1 = rng.standard_normal(n) * math.sqrt(loop.noise1_v2)
    e2 = rng.standard_normal(n) * math.sqrt(loop.noise2_v2)

    vref, k1, k2 = loop.vref, loop.k1, loop.k2
    w1, w2 = 2.0 / k1, 1.0 / (k1 * k2)
    p1, p2 = loop.leak1(), loop.leak2()
    tau, slew, t_settle = loop.tau1, loop.slew1, loop.t_settle
    units = loop.sum_units
    vos1, vos_comp, hyst = loop.offset1, loop.comp_offset, loop.comp_hyst

    v_out = np.empty(n)
    x1_out = np.empty(n)
    x2_out = np.empty(n)
    y_out = np.empty(n)
    x1, x2, v_last = x1_start, x2_start, 1.0
    for i in range(n):
        u_v = u[i] * vref
        y = u_v + w1 * x1 + w2 * x2
        v = 1.0 if y / units - vos_comp + hyst * v_last > 0.0 else -1.0

        x2_next = p2 * x2 + k2 * (x1 + e2[i])
        x1 = p1 * x1 + settled(k1 * (u_v + e1[i] + vos1 - v * vref), tau, slew, t_settle)
        x2 = x2_next

        v_out[i], x1_out[i], x2_out[i], y_out[i] = v, x1, x2, y
        v_last = v
    return Result(v_out, x1_out, x2_out, y_out)


def sine(n, bin_index, amplitude):
    """A coherent sine of `amplitude` FS at `bin_index` of an n-point record."""
    return amplitude * np.sin(2.0 * np.pi * bin_index * np.arange(n) / n)
