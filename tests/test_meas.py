"""Short tests of the project's measurement code (meas/): known answers, both orders where a worst
is picked, and missing or garbled input, which must fail."""
import contextlib
import io
import os
import struct
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from meas import core
from meas.core import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
T = 1 / 5.12e6
VDD = 1.2


def uneven_grid(t0, t1, n, seed=1):
    """A time grid with uneven steps, as a transient gives."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, n)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t0 + (t1 - t0) * t / t[-1]


def clock(t, period=T, high=0.5, delay=0.0, edge=1e-9, vdd=VDD):
    """A trapezoidal clock that rises at delay + k*period."""
    ph = np.mod(t - delay, period)
    hi = high * period
    v = np.where(ph < edge, ph / edge, np.where(ph < hi, 1.0, np.where(ph < hi + edge, 1 - (ph - hi) / edge, 0.0)))
    return vdd * v


def write_raw(path, names, cols, complex_=False):
    """A binary ngspice rawfile, as `write` makes it (this test is its generator)."""
    n = len(cols[0])
    head = ["Title: test", "Date: none", "Plotname: Transient Analysis",
            f"Flags: {'complex' if complex_ else 'real'}", f"No. Variables: {len(names)}",
            f"No. Points: {n}", "Variables:"]
    head += [f"\t{i}\t{nm}\tvoltage" for i, nm in enumerate(names)]
    body = bytearray()
    for k in range(n):
        for c in cols:
            if complex_:
                body += struct.pack("<dd", complex(c[k]).real, complex(c[k]).imag)
            else:
                body += struct.pack("<d", float(c[k]))
    Path(path).write_bytes(("\n".join(head) + "\nBinary:\n").encode() + bytes(body))


class Reading(unittest.TestCase):
    def test_wrdata_known(self):
        d = core.read_wrdata(CASES / "wrdata_ac.dat")
        self.assertEqual(list(d), ["frequency", "A", "T"])
        self.assertAlmostEqual(d["A"][1], 2.0 - 1.0j)
        self.assertAlmostEqual(d["T"][2], -0.5 + 0.25j)
        self.assertEqual(d["frequency"][0], 1.0)

    def test_wrdata_garbled_and_missing(self):
        for name in ("wrdata_garbled.dat", "wrdata_ragged.dat", "wrdata_short.dat", "no_such_file.dat"):
            with self.subTest(name=name), self.assertRaises(MeasureError):
                core.read_wrdata(CASES / name)

    def test_raw_real_and_complex(self):
        with tempfile.TemporaryDirectory() as tmp:
            p = Path(tmp) / "a.raw"
            write_raw(p, ["time", "x1"], [[0.0, 1e-9, 2e-9], [0.1, -0.2, 0.3]])
            d = core.read_raw(p)
            np.testing.assert_allclose(d["x1"], [0.1, -0.2, 0.3])
            write_raw(p, ["frequency", "A"], [[1.0, 10.0], [1 + 2j, 3 - 4j]], complex_=True)
            d = core.read_raw(p)
            self.assertAlmostEqual(d["A"][1], 3 - 4j)
            np.testing.assert_allclose(d["frequency"], [1.0, 10.0])

    def test_raw_truncated_and_garbled(self):
        with tempfile.TemporaryDirectory() as tmp:
            p = Path(tmp) / "a.raw"
            write_raw(p, ["time", "x1"], [[0.0, 1e-9, 2e-9], [0.1, -0.2, 0.3]])
            blob = p.read_bytes()
            p.write_bytes(blob[:-8])
            with self.assertRaises(MeasureError):
                core.read_raw(p)
            p.write_bytes(blob.replace(b"No. Points: 3", b"No. Points: x"))
            with self.assertRaises(MeasureError):
                core.read_raw(p)
            p.write_bytes(blob.replace(b"Binary:\n", b"Values:\n"))
            with self.assertRaises(MeasureError):
                core.read_raw(p)
            with self.assertRaises(MeasureError):
                core.read_raw(Path(tmp) / "none.raw")

    def test_missing_column(self):
        with self.assertRaises(MeasureError):
            core.column({"time": np.zeros(3)}, "dout")

    def test_column_spellings(self):
        # ngspice writes a let-copied node voltage as v(name) and a branch current as i(name);
        # a plain name wins over both, and another vector's name is never taken.
        data = {"v(x1)": np.array([1.0]), "i(i_vdd)": np.array([2.0]), "i_vdd2": np.array([3.0])}
        self.assertEqual(core.column(data, "x1")[0], 1.0)
        self.assertEqual(core.column(data, "i_vdd")[0], 2.0)
        self.assertEqual(core.column(dict(data, i_vdd=np.array([4.0])), "i_vdd")[0], 4.0)
        with self.assertRaises(MeasureError):
            core.column(data, "i_vd")


class Events(unittest.TestCase):
    def test_crossings_of_a_sine(self):
        t = uneven_grid(0, 1e-6, 4000)
        x = np.sin(2 * np.pi * 2e6 * t)
        up = core.crossings(t, x, 0.0, rising=True)
        down = core.crossings(t, x, 0.0, rising=False)
        np.testing.assert_allclose(up, [0.5e-6], atol=2e-10)  # t = 0 starts at the level, not below
        np.testing.assert_allclose(down, [0.25e-6, 0.75e-6], atol=2e-10)

    def test_time_mean_is_time_weighted(self):
        # a square wave, 1 for the first quarter of the window, on a grid far denser there
        t = np.concatenate((np.linspace(0, 0.25, 1001), np.linspace(0.26, 1.0, 5)))
        x = np.where(t <= 0.25, 1.0, 0.0)
        self.assertAlmostEqual(core.time_mean(t, x, 0.0, 1.0), 0.25 + 0.005, places=3)
        with self.assertRaises(MeasureError):
            core.time_mean(t, x, 0.5, 2.0)


class Bitstream(unittest.TestCase):
    def make(self, bits, dout_delay=30e-9, after_rise=False):
        """CLK rises at 10 ns + k*T; DOUT changes dout_delay after CLK falls, as the comparator drives
        it (or after CLK rises, with after_rise)."""
        n = len(bits)
        t = uneven_grid(0, (n + 1) * T, 60 * (n + 1), seed=3)
        clk = clock(t, delay=10e-9)
        # the bit read at the rise of cycle k is set dout_delay after the fall (or rise) before it
        lag = 0.0 if after_rise else T / 2
        idx = np.floor((t - 10e-9 - lag - dout_delay) / T).astype(int) + 1
        idx = np.clip(idx, 0, n - 1)
        dout = VDD * np.asarray(bits)[idx]
        return t, clk, dout

    def test_known_density(self):
        rng = np.random.default_rng(5)
        bits = (rng.permutation(np.r_[np.ones(165), np.zeros(55)])).astype(int)
        t, clk, dout = self.make(bits)
        edges, got = core.bits_at_edges(t, dout, clk, VDD)
        np.testing.assert_array_equal(got[:len(bits)], bits[:got.size])
        m = core.dc_mean(got, settle=0, count=220)
        self.assertAlmostEqual(m, 0.5)  # 75 % ones is +0.5 FS, not 0.75
        self.assertAlmostEqual(core.dc_error(got, 0.5, 0, 220), 0.0)
        self.assertAlmostEqual(core.dc_error(got, 0.25, 0, 220), 0.25)
        self.assertAlmostEqual(core.dc_error(got, -0.5, 0, 220), 1.0)  # a swapped sign is caught

    def test_rising_edge_not_falling(self):
        # DOUT changes right after CLK rises in this record: sampling on the falling edge would read
        # the next cycle's bit, so an alternating stream shows who is sampled
        bits = np.array([1, 0] * 30)
        t, clk, dout = self.make(bits, after_rise=True)
        _, got = core.bits_at_edges(t, dout, clk, VDD)
        _, wrong = core.bits_at_edges(t, dout, VDD - clk, VDD)
        self.assertEqual(got[5], bits[5])
        self.assertNotEqual(wrong[5], bits[5])

    def test_too_few_and_midlevel(self):
        with self.assertRaises(MeasureError):
            core.dc_mean(np.ones(100, int), settle=20, count=200)
        t, clk, dout = self.make(np.ones(30, int))
        dout[:] = VDD / 2
        with self.assertRaises(MeasureError):
            core.bits_at_edges(t, dout, clk, VDD)
        with self.assertRaises(MeasureError):
            core.bits_at_edges(t, dout, np.zeros_like(clk), VDD)


class Levels(unittest.TestCase):
    def test_peak_and_rms(self):
        t = uneven_grid(0, 10e-6, 20000)
        x = 0.2 * np.sin(2 * np.pi * 1e6 * t) - 0.05 * (t > 9.9e-6)
        self.assertAlmostEqual(core.peak_abs(t, x, 0, 9.8e-6), 0.2, places=3)
        self.assertAlmostEqual(core.peak_abs(t, -x, 0, 9.8e-6), 0.2, places=3)
        self.assertAlmostEqual(core.rms(t, x, 0, 9e-6), 0.2 / np.sqrt(2), places=3)

    def test_settling_known_tau(self):
        t = uneven_grid(0, 800e-9, 8000)
        t_open, tau, step = 100e-9, 12e-9, -0.4
        x = 0.1 + np.where(t > t_open, step * (1 - np.exp(-(t - t_open) / tau)), 0.0)
        err, s = core.settle_error_pct(t, x, t_open, 90e-9, 600e-9, 700e-9)
        self.assertAlmostEqual(s, step, places=6)
        self.assertAlmostEqual(err, 100 * np.exp(-90 / 12), delta=0.002)
        err2, _ = core.settle_error_pct(t, x, t_open, 45e-9, 600e-9, 700e-9)
        self.assertAlmostEqual(err2, 100 * np.exp(-45 / 12), delta=0.02)  # half the time: far larger
        with self.assertRaises(MeasureError):
            core.settle_error_pct(t, np.full_like(t, 0.1), t_open, 90e-9, 600e-9, 700e-9)
        with self.assertRaises(MeasureError):
            core.settle_error_pct(t, x, t_open, 90e-9, 700e-9, 900e-9)


class Comparator(unittest.TestCase):
    def record(self, delays, signs):
        """Strobes at 100 ns + k*200 ns; q moves towards the sign after the given delay."""
        t = uneven_grid(0, 100e-9 + 200e-9 * len(delays) + 50e-9, 30000, seed=7)
        clk = np.zeros_like(t)
        q = np.zeros_like(t)
        qb = np.full_like(t, VDD)
        vid = np.zeros_like(t)
        state = 0
        for k, (dl, sg) in enumerate(zip(delays, signs)):
            s = 100e-9 + 200e-9 * k
            clk[(t >= s) & (t < s + 100e-9)] = VDD
            vid[(t >= s - 50e-9) & (t < s + 150e-9)] = 1e-3 * sg
            new = 1 if sg > 0 else 0
            after = t >= s + dl
            q = np.where(after, VDD * new, q)
            qb = np.where(after, VDD * (1 - new), qb)
            state = new
        return t, clk, q, qb, vid

    def test_resolve_worst_in_both_orders(self):
        for delays in ((5e-9, 8e-9, 6e-9, 7e-9), (8e-9, 5e-9, 7e-9, 6e-9)):
            t, clk, q, qb, vid = self.record(delays, (1, -1, 1, -1))
            got = core.resolve_times(t, clk, q, vid, VDD)
            self.assertAlmostEqual(got.max(), 8e-9, delta=0.1e-9)
            self.assertAlmostEqual(got.min(), 5e-9, delta=0.1e-9)

    def test_priming_strobe_not_timed(self):
        # the first strobe finds q already at its value (a priming strobe): timed only from the second
        t, clk, q, qb, vid = self.record((5e-9, 9e-9, 6e-9), (-1, 1, -1))
        with self.assertRaises(MeasureError):
            core.resolve_times(t, clk, q, vid, VDD)
        timed = (t > 200e-9).astype(float)
        got = core.resolve_times(t, clk, q, vid, VDD, timed=timed)
        self.assertEqual(got.size, 2)
        self.assertAlmostEqual(got.max(), 9e-9, delta=0.1e-9)

    def test_wrong_decision_fails(self):
        t, clk, q, qb, vid = self.record((5e-9, 6e-9, 5e-9), (1, -1, 1))
        with self.assertRaises(MeasureError):
            core.resolve_times(t, clk, q, -vid, VDD)

    def test_same_side(self):
        t = uneven_grid(0, 200e-9, 20000)
        q = np.where(t < 100e-9, VDD, 0.0)
        qb = np.where(t < 100.1e-9, 0.0, VDD)            # 0.1 ns both low: a transition
        qb = np.where((t > 150e-9) & (t < 160e-9), 0.0, qb)  # 10 ns both low: a lost state
        self.assertAlmostEqual(core.same_side_time(t, q, qb, VDD), 10e-9, delta=0.1e-9)


class AC(unittest.TestCase):
    def test_two_pole_loop(self):
        f = np.logspace(0, 10, 2001)
        s = 2j * np.pi * f
        A0, p1, p2 = 3000.0, 2 * np.pi * 10e3, 2 * np.pi * 60e6
        A = A0 / ((1 + s / p1) * (1 + s / p2))
        beta = 0.7
        T = beta * A
        self.assertAlmostEqual(core.dc_gain_db(A), 20 * np.log10(A0), places=3)
        pm, fc = core.phase_margin(f, T)
        # analytic: |T(wc)| = 1
        from scipy.optimize import brentq
        wc = brentq(lambda w: abs(beta * A0 / ((1 + 1j * w / p1) * (1 + 1j * w / p2))) - 1, 1e3, 1e10)
        pm_true = 180 - np.degrees(np.arctan(wc / p1) + np.arctan(wc / p2))
        self.assertAlmostEqual(fc, wc / 2 / np.pi, delta=0.01 * wc / 2 / np.pi)
        self.assertAlmostEqual(pm, pm_true, delta=0.3)
        fu = core.unity_freq(f, A)
        self.assertGreater(fu, fc)  # beta < 1: the loop crosses first
        with self.assertRaises(MeasureError):
            core.phase_margin(f, -T)   # a loop gain of the wrong sign
        with self.assertRaises(MeasureError):
            core.phase_margin(f[:100], T[:100])  # never crosses unity in range


class Lowest(unittest.TestCase):
    def test_lowest_in_both_orders(self):
        self.assertEqual(core.lowest_of({1: 52.0, 2: 61.5}), (52.0, 1))
        self.assertEqual(core.lowest_of({1: 61.5, 2: 52.0}), (52.0, 2))
        self.assertEqual(core.lowest_of({2: 52.0, 1: 61.5}), (52.0, 2))

    def test_missing_or_not_finite_fails(self):
        with self.assertRaises(MeasureError):
            core.lowest_of({})
        for bad in (float("nan"), float("inf"), float("-inf")):
            with self.assertRaises(MeasureError):
                core.lowest_of({1: bad, 2: 60.0})


def cm_two_port(f, gm=1e-3, cm=0.3e-12, cg=1e-12, go=10e-6, cl=2e-12, p2=2 * np.pi * 200e6):
    """Two-port impedances (z11, z12, z21, z22) of a common-mode loop: ctrl (port 1) with Cg to ground
    and Cm to the output (port 2); the output has Go and CL to ground and draws gm v(ctrl) with a second
    pole p2. Returns them with the loop's return ratio for gm, in closed form."""
    s = 2j * np.pi * np.asarray(f, float)
    g = gm / (1 + s / p2)
    y11, y12, y21, y22 = s * (cm + cg), -s * cm, g - s * cm, go + s * (cl + cm)
    det = y11 * y22 - y12 * y21
    z = (y22 / det, -y12 / det, -y21 / det, y11 / det)
    return z, s * cm * g / (y11 * y22 - y12 * y12)


class CommonModeLoop(unittest.TestCase):
    def test_return_ratio_known(self):
        f = np.logspace(3, 10, 1401)
        z, T_true = cm_two_port(f)
        T = core.cm_loop_gain(*z)
        np.testing.assert_allclose(T, T_true, rtol=1e-9)
        # low-frequency gain: gm/Go times the divider Cm/(Cm + Cg)
        self.assertAlmostEqual(abs(T[0]), 1e-3 / 10e-6 * 0.3 / 1.3, delta=0.5)
        pm, fc = core.cm_phase_margin(f, T)
        pm_ref, fc_ref = core.phase_margin(f, T_true)
        self.assertAlmostEqual(pm, pm_ref, places=6)
        from scipy.optimize import brentq
        s_of = lambda w: cm_two_port([w / 2 / np.pi])[1][0]
        wc = brentq(lambda w: abs(s_of(w)) - 1, 2 * np.pi * 1e5, 2 * np.pi * 1e10)
        self.assertAlmostEqual(fc, wc / 2 / np.pi, delta=0.01 * wc / 2 / np.pi)
        self.assertAlmostEqual(pm, 180 + np.degrees(np.angle(s_of(wc))), delta=0.3)

    def test_ports_swapped_or_garbled(self):
        f = np.logspace(3, 10, 701)
        z11, z12, z21, z22 = cm_two_port(f)[0]
        T = core.cm_loop_gain(z11, z12, z21, z22)
        # the forward and reverse transfers swapped: a different loop, which must not pass as this one
        try:
            pm_swapped = core.cm_phase_margin(f, core.cm_loop_gain(z11, z21, z12, z22))[0]
        except MeasureError:
            pm_swapped = None
        self.assertTrue(pm_swapped is None or abs(pm_swapped - core.cm_phase_margin(f, T)[0]) > 10)
        with self.assertRaises(MeasureError):
            core.cm_loop_gain(z11, z12, z21[:-1], z22)
        with self.assertRaises(MeasureError):
            core.cm_loop_gain(z11, z11, z21, z11)   # z11 z22 = z12^2: no two-port

    def test_negative_loop_with_unstable_open_loop(self):
        f = np.logspace(3, 10, 1401)
        s = 2j * np.pi * f
        p, p2 = 2 * np.pi * 300e3, 2 * np.pi * 50e6
        # T = -K/((1 - s/p)(1 + s/p2)): phase rises from 180 deg, one turn around -1, stable
        T = -30 / ((1 - s / p) * (1 + s / p2))
        pm, fc = core.cm_phase_margin(f, T)
        wc = 2 * np.pi * fc
        self.assertAlmostEqual(abs(30 / ((1 - 1j * wc / p) * (1 + 1j * wc / p2))), 1.0, delta=0.01)
        self.assertAlmostEqual(pm, np.degrees(np.arctan(wc / p) - np.arctan(wc / p2)), delta=0.3)
        # the same gain with a left-half-plane pole: phase falls from 180 deg, unstable, negative margin
        pm_bad, _ = core.cm_phase_margin(f, -30 / ((1 + s / p) * (1 + s / p2)))
        self.assertLess(pm_bad, 0)
        with self.assertRaises(MeasureError):
            core.cm_phase_margin(f, -0.5 / ((1 - s / p) * (1 + s / p2)))   # positive feedback below unity
        with self.assertRaises(MeasureError):
            core.cm_phase_margin(f, 1j * T)   # neither sign at low frequency


class StepResponse(unittest.TestCase):
    def test_tau_known_and_ringing(self):
        t = uneven_grid(0, 600e-9, 20000)
        t0 = 100e-9
        for step in (0.02, -0.225):
            for tau in (8e-9, 16e-9):
                x = 0.1 + np.where(t > t0, step * (1 - np.exp(-(t - t0) / tau)), 0.0)
                self.assertAlmostEqual(core.settle_tau(t, x, t0, 500e-9, 0.1 + step, step), tau, delta=0.02 * tau)
            # a ringing response: the envelope's time constant (a little high, as the envelope steps from
            # peak to peak), not a fit through its zero crossings
            ring = 0.1 + np.where(t > t0, step * (1 - np.exp(-(t - t0) / 8e-9) * np.cos(2 * np.pi * (t - t0) / 20e-9)), 0.0)
            self.assertAlmostEqual(core.settle_tau(t, ring, t0, 500e-9, 0.1 + step, step), 8.6e-9, delta=0.6e-9)
        with self.assertRaises(MeasureError):
            core.settle_tau(t, np.full_like(t, 0.1), t0, 500e-9, 0.1, 0.0)
        with self.assertRaises(MeasureError):   # never settles in the window
            core.settle_tau(t, 0.1 + 0.2 * (t > t0) * (t - t0) / 500e-9, t0, 500e-9, 0.3, 0.2)

    def test_slew_known_with_feedthrough(self):
        t = uneven_grid(0, 600e-9, 30000)
        t0, sr = 100e-9, 50e6     # 50 V/us
        for step in (0.3, -0.3):
            sign = np.sign(step)
            dt = t - t0
            # feed-through away from the final value (0.05 V in 0.5 ns, far steeper than the slew),
            # back at the slew rate, slewing to 80 % of the step, then a 4 ns exponential tail
            x = np.zeros_like(t)
            x = np.where(dt > 0, -sign * 0.05 * np.minimum(dt / 0.5e-9, 1.0), x)
            t_ramp = 0.5e-9 + (0.05 + 0.8 * abs(step)) / sr
            ramp = -sign * 0.05 + sign * sr * (dt - 0.5e-9)
            x = np.where(dt > 0.5e-9, ramp, x)
            tail = 0.8 * step + 0.2 * step * (1 - np.exp(-(dt - t_ramp) / 4e-9))
            x = np.where(dt > t_ramp, tail, x)
            self.assertAlmostEqual(core.slew_rate(t, x, t0, 500e-9, step, step), sr, delta=0.02 * sr)
        with self.assertRaises(MeasureError):
            core.slew_rate(t, np.zeros_like(t), t0, 500e-9, 0.0, 0.0)


class HeldSamples(unittest.TestCase):
    def test_end_of_integration(self):
        # CLK rises at 10 ns + kT; x moves to v_k while CLK is low (the transfer) and holds it up to the
        # rising edge, then spikes by 0.5 V from 1 to 6 ns after the edge starts (the next phase's
        # switching); the held values must come out, spikes aside
        n = 30
        t = uneven_grid(0, (n + 1) * T, 1000 * (n + 1), seed=9)
        clk = clock(t, delay=10e-9)
        edges = core.crossings(t, clk, VDD / 2, rising=True)
        v = 0.2 * np.sin(np.arange(n + 2) * 0.7)
        k = np.clip(np.floor((t - 10e-9 - T / 2) / T).astype(int) + 1, 0, n + 1)
        phase = np.mod(t - 10e-9, T)
        x = v[k] + 0.5 * ((phase > 1e-9) & (phase < 6e-9))
        got = core.sample_before(t, x, edges[1:n], 1e-9)
        np.testing.assert_allclose(got, v[1:n], atol=1e-9)
        self.assertFalse(np.allclose(core.sample_before(t, x, edges[1:n] - T / 2, 1e-9), v[1:n], atol=1e-3))
        self.assertLess(np.max(np.abs(got)), 0.25)            # the spikes are not read
        late = core.sample(t, x, edges[1:n] + 2e-9)
        self.assertGreater(np.max(np.abs(late)), 0.5)         # just after the edge they would be
        with self.assertRaises(MeasureError):
            core.sample_before(t, x, edges, 0.0)
        with self.assertRaises(MeasureError):
            core.sample_before(t, x, [], 1e-9)

    def test_tap_ratio(self):
        # taps 0.4 % short of half the reference from 10 ns after ph1d rises to 10 ns after it falls,
        # and 1 % long otherwise: the falling edge must read the first
        n = 40
        t = uneven_grid(0, n * T, 100 * n, seed=4)
        ph1d = clock(t, delay=5e-9)
        phase = np.mod(t - 5e-9, T)
        short = (phase > 10e-9) & (phase < T / 2 + 10e-9)
        vrefp, vrefn = np.full_like(t, 0.8), np.full_like(t, 0.3)
        tn = np.full_like(t, 0.425)
        tp = tn + np.where(short, 0.25 * (1 - 0.004), 0.25 * 1.01)
        falls = core.crossings(t, ph1d, VDD / 2, rising=False)
        rises = core.crossings(t, ph1d, VDD / 2, rising=True)
        self.assertAlmostEqual(core.tap_ratio_error_pct(t, tp, tn, vrefp, vrefn, falls), -0.4, places=6)
        self.assertAlmostEqual(core.tap_ratio_error_pct(t, tp, tn, vrefp, vrefn, rises), 1.0, places=6)
        with self.assertRaises(MeasureError):
            core.tap_ratio_error_pct(t, tp, tn, vrefn, vrefp, falls)   # references swapped
        with self.assertRaises(MeasureError):
            core.tap_ratio_error_pct(t, tp, tn, vrefp, vrefn, falls[:5])


class Power(unittest.TestCase):
    def test_average_power(self):
        t = uneven_grid(0, 10 * T, 5000)
        i = np.where(clock(t) > VDD / 2, 1e-3, 0.0)
        v = np.full_like(t, 1.2)
        p = core.average_power(t, [(v, i)], T, 9 * T)
        self.assertAlmostEqual(p, 0.6e-3, delta=0.01e-3)
        p2 = core.average_power(t, [(v, i), (np.full_like(t, 0.8), np.full_like(t, 2e-6))], T, 9 * T)
        self.assertAlmostEqual(p2 - p, 1.6e-6, delta=1e-9)
        with self.assertRaises(MeasureError):
            core.average_power(t, [], T, 9 * T)


class Settling(unittest.TestCase):
    def test_settle_cycles(self):
        k = np.arange(40)
        cm1 = 0.35 + 0.2 * np.exp(-k / 3.0)   # inside 20 mV from k >= 7
        cm2 = 0.35 - 0.1 * np.exp(-k / 5.0)   # inside 20 mV from k >= 9
        self.assertEqual(core.settle_cycles(np.column_stack((cm1, cm2)), 0.02), 9)
        self.assertEqual(core.settle_cycles(np.column_stack((cm2, cm1)), 0.02), 9)
        ring = 0.35 + 0.05 * np.cos(np.pi * k)
        with self.assertRaises(MeasureError):
            core.settle_cycles(np.column_stack((cm1, ring)), 0.02)
        with self.assertRaises(MeasureError):
            core.settle_cycles(np.column_stack((cm1[:5], cm2[:5])), 0.02)

    def test_first_inside_and_worst(self):
        self.assertEqual(core.first_inside_from([0.5, 0.1, 0.4, 0.2, 0.1], 0.3), 3)
        with self.assertRaises(MeasureError):
            core.first_inside_from([0.1, 0.5], 0.3)
        self.assertEqual(core.worst_from([0.24, 0.28, 0.22], 0.25), 0.28)
        self.assertEqual(core.worst_from([0.22, 0.28, 0.24], 0.25), 0.28)
        self.assertEqual(core.worst_from([0.26, 0.21], 0.25), 0.21)
        self.assertEqual(core.worst_from([0.21, 0.26], 0.25), 0.21)


class StrobeAndGlitch(unittest.TestCase):
    def test_strobe_delays_both_orders(self):
        for d1, d2 in ((4e-9, 9e-9), (9e-9, 4e-9)):
            t = uneven_grid(0, 5 * T, 20000)
            ph1 = clock(t, delay=0.0)   # falls at T/2 + k T
            q = np.zeros_like(t)
            q[t > T / 2 + d1] = VDD
            q[t > 1.5 * T + d2] = 0.0
            # ph1 crosses vdd/2 half of its 1 ns edge after it starts to fall
            self.assertAlmostEqual(core.strobe_delays(t, ph1, q, VDD, 0, 5 * T), max(d1, d2) - 0.5e-9,
                                   delta=0.05e-9)

    def test_glitches(self):
        t = uneven_grid(0, 6 * T, 20000)
        clk = clock(t, delay=5e-9)
        dout = np.zeros_like(t)
        dout[t > 0.6 * T] = VDD
        dout[(t > 2.6 * T) & (t < 2.7 * T)] = 0.0   # a dip inside one cycle
        self.assertEqual(core.dout_glitches(t, dout, clk, VDD, 0, 6 * T), 1)


class PostScripts(unittest.TestCase):
    """The post scripts fail, with a message, when their run left nothing to read."""

    def test_missing_input_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            env = dict(os.environ, SIGNOFF_DIR=tmp, SIGNOFF_VDD="1.2")
            for bench in ("ota_ac", "ota1_ac", "ota1_loop", "ota_loop", "comp_res", "int1_settle", "mod_dc",
                          "mod_agree", "mod_test"):
                r = subprocess.run([sys.executable, "-m", "meas", bench], cwd=ROOT, env=env,
                                   capture_output=True, text=True)
                self.assertEqual(r.returncode, 1, bench)
                self.assertNotIn(" = ", r.stdout)

    def modulator_record(self, tmp, cycles):
        """A modulator-like mod.raw: CLK rising at 10 ns + kT, DOUT alternating, x1 and x2 holding
        v_k from mid-cycle to the rising edge with a 0.4 V spike 3-8 ns after it, ph1d falling 100 ns
        after CLK rises, tdiv's taps 0.3 % short of half the reference, supply and sources."""
        t = uneven_grid(0, (cycles + 1) * T, 300 * (cycles + 1), seed=11)
        clk = clock(t, delay=10e-9)
        k = np.clip(np.floor((t - 10e-9 - T / 2) / T).astype(int) + 1, 0, cycles + 1)
        v = 0.25 * np.sin(np.arange(cycles + 2) * 0.37)
        phase = np.mod(t - 10e-9, T)
        spike = 0.4 * ((phase > 3e-9) & (phase < 8e-9))
        dout = VDD * (np.mod(np.floor((t - 10e-9 - T / 2) / T), 2) == 0)
        ph1d = VDD * ((phase > 2e-9) & (phase < 100e-9))
        ones = np.ones_like(t)
        cols = {"time": t, "clk": clk, "dout": dout, "vdd": VDD * ones, "x1": v[k] + spike, "x2": -v[k] + spike,
                "lvl": 0.0 * ones, "uin": 0.0 * ones, "ph1d": ph1d, "tp": 0.675 - 0.25 * 0.0015 * ones,
                "tn": 0.425 + 0.25 * 0.0015 * ones, "vrefp": 0.8 * ones, "vrefn": 0.3 * ones}
        for src in ("vdd", "vrefp", "vrefn", "vcm", "ibias"):
            cols["v_" + src] = ones
            cols["i_" + src] = 1e-4 * ones
        head = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
                f"No. Variables: {len(cols)}", f"No. Points: {t.size}", "Variables:"]
        head += [f"\t{i}\t{nm}\tvoltage" for i, nm in enumerate(cols)]
        body = np.column_stack(list(cols.values())).astype("<f8").tobytes()
        (Path(tmp) / "mod.raw").write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body)
        (Path(tmp) / "run.log").write_text(f"Total analysis time (seconds) = {2.0 * cycles}\n"
                                            f"Transient iterations = {1500 * cycles}\n"
                                            f"Accepted timepoints = {400 * cycles}\n"
                                            f"Rejected timepoints = {30 * cycles}\n")
        return t, k, v

    def run_post(self, bench, tmp):
        r = subprocess.run([sys.executable, "-m", "meas", bench], cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=tmp),
                           capture_output=True, text=True)
        self.assertEqual(r.returncode, 0, r.stderr)
        return {k: float(v) for k, v in (ln.split(" = ") for ln in r.stdout.splitlines())}

    def swing_figures(self, tmp):
        """The swing figures that mod_dc prints beside the DC error, from the same record."""
        from meas import __main__ as posts
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            data, t, vdd, edges, bits = posts._mod(Path(tmp))
            posts._swing(data, t, edges)
        return {k: float(v) for k, v in (ln.split(" = ") for ln in out.getvalue().splitlines())}

    def test_swing_needs_the_whole_window(self):
        from meas import __main__ as posts
        with tempfile.TemporaryDirectory() as tmp:
            self.modulator_record(tmp, 150)
            data, t, vdd, edges, bits = posts._mod(Path(tmp))
            with self.assertRaises(MeasureError):
                posts._swing(data, t, edges)

    def test_held_x1_in_posts(self):
        with tempfile.TemporaryDirectory() as tmp:
            t, k, v = self.modulator_record(tmp, 540)
            figs = self.run_post("mod_agree", tmp)
            # one sample a cycle at the end of the transfer (cycles 20 to 531), spikes left out
            self.assertAlmostEqual(figs["x1_rms_v"], float(np.sqrt(np.mean(v[20:532] ** 2))), delta=1e-5)
            figs = self.swing_figures(tmp)
            self.assertAlmostEqual(figs["x1_peak_v"], float(np.max(np.abs(v[20:221]))), delta=1e-5)
            self.assertAlmostEqual(figs["x2_peak_v"], float(np.max(np.abs(v[20:221]))), delta=1e-5)
            self.assertGreater(figs["x1_excursion_v"], figs["x1_peak_v"] + 0.3)
            figs = self.run_post("mod_test", tmp)
            self.assertAlmostEqual(figs["tap_err_pct"], -0.3, delta=1e-6)
            self.assertAlmostEqual(figs["mean_fs"], 0.0, delta=0.011)

    def test_solver_figures_per_cycle(self):
        from meas import __main__ as posts
        with tempfile.TemporaryDirectory() as tmp:
            log = Path(tmp) / "run.log"
            log.write_text("Total analysis time (seconds) = 460\nTransient iterations = 345000\n"
                           "Accepted timepoints = 92000\nRejected timepoints = 6900\n")
            figs = posts._solver_per_cycle(Path(tmp), 230)
            self.assertEqual(figs, {"points_per_cycle": 400.0, "rejected_per_cycle": 30.0,
                                    "iterations_per_cycle": 1500.0})
            self.assertEqual(posts._cpu_per_cycle(Path(tmp), 230), 2.0)
            # a deck left at `rusage time` has no solver lines; a missing log fails too
            log.write_text("Total analysis time (seconds) = 460\n")
            with self.assertRaises(MeasureError):
                posts._solver_per_cycle(Path(tmp), 230)
            log.unlink()
            with self.assertRaises(MeasureError):
                posts._cpu_per_cycle(Path(tmp), 230)

    def test_ota_loop_known(self):
        with tempfile.TemporaryDirectory() as tmp:
            f = np.logspace(3, 10, 141)
            s = 2j * np.pi * f
            A = 2000 / ((1 + s / (2 * np.pi * 20e3)) * (1 + s / (2 * np.pi * 100e6)))
            env = dict(os.environ, SIGNOFF_DIR=tmp)

            def post(T_, garble=False):
                with open(Path(tmp) / "ota_ac.dat", "w") as fh:
                    fh.write(" frequency A A T T\n")
                    for k in range(f.size):
                        fh.write(f" {f[k]:.8e} {A[k].real:.8e} {A[k].imag:.8e} {T_[k].real:.8e} {T_[k].imag:.8e}\n")
                    if garble:
                        fh.write(" 1e11 x 0 0 0\n")
                r = subprocess.run([sys.executable, "-m", "meas", "ota_loop"], cwd=ROOT, env=env,
                                   capture_output=True, text=True)
                return r.returncode, dict(ln.split(" = ") for ln in r.stdout.splitlines())

            # beta = 0.5 crosses near 19.6 MHz with 78.9 deg; beta = 1 near 37 MHz
            code, figs = post(0.5 * A)
            self.assertEqual(code, 0)
            fine = np.logspace(7, 8, 100001)
            sf = 2j * np.pi * fine
            t_fine = 1000 / ((1 + sf / (2 * np.pi * 20e3)) * (1 + sf / (2 * np.pi * 100e6)))
            k = np.argmin(abs(abs(t_fine) - 1))
            fc, pm = fine[k], 180 + np.degrees(np.angle(t_fine[k]))
            self.assertAlmostEqual(float(figs["beta_fu_mhz"]), fc / 1e6, delta=0.01 * fc / 1e6)
            self.assertAlmostEqual(float(figs["pm_deg"]), pm, delta=0.2)
            self.assertNotIn("gain_db", figs)
            code, figs = post(A)
            self.assertGreater(float(figs["beta_fu_mhz"]), 1.8 * fc / 1e6)
            # a loop of the wrong sign, garbled data and a missing file fail
            self.assertEqual(post(-0.5 * A)[0], 1)
            self.assertEqual(post(0.5 * A, garble=True)[0], 1)
            (Path(tmp) / "ota_ac.dat").unlink()
            r = subprocess.run([sys.executable, "-m", "meas", "ota_loop"], cwd=ROOT, env=env,
                               capture_output=True, text=True)
            self.assertEqual(r.returncode, 1)

    def test_ota_ac_known(self):
        with tempfile.TemporaryDirectory() as tmp:
            f = np.logspace(0, 10, 401)
            s = 2j * np.pi * f
            A = 2000 / ((1 + s / (2 * np.pi * 20e3)) * (1 + s / (2 * np.pi * 100e6)))
            write_loop(tmp, "ota_ac.dat", A, 0.5 * A, f)
            env = dict(os.environ, SIGNOFF_DIR=tmp)
            r = subprocess.run([sys.executable, "-m", "meas", "ota_ac"], cwd=ROOT, env=env,
                               capture_output=True, text=True)
            self.assertEqual(r.returncode, 1)   # the common-mode file is missing
            fc = np.logspace(3, 10, 701)
            T_cm = write_cm(tmp, fc)
            r = subprocess.run([sys.executable, "-m", "meas", "ota_ac"], cwd=ROOT, env=env,
                               capture_output=True, text=True)
            self.assertEqual(r.returncode, 0, r.stderr)
            figs = dict(ln.split(" = ") for ln in r.stdout.splitlines())
            self.assertAlmostEqual(float(figs["gain_db"]), 66.02, delta=0.05)
            self.assertAlmostEqual(float(figs["beta_fu_mhz"]), 20.0, delta=1.5)
            pm_ref, fc_ref = core.phase_margin(fc, T_cm)
            self.assertAlmostEqual(float(figs["cm_pm_deg"]), pm_ref, delta=0.05)
            self.assertAlmostEqual(float(figs["cm_fc_mhz"]), fc_ref / 1e6, delta=0.01 * fc_ref / 1e6)


def write_loop(folder, name, A, T, f, garble=False):
    with open(Path(folder) / name, "w") as fh:
        fh.write(" frequency A A T T\n")
        for k in range(f.size):
            fh.write(f" {f[k]:.10e} {A[k].real:.10e} {A[k].imag:.10e} {T[k].real:.10e} {T[k].imag:.10e}\n")
        if garble:
            fh.write(" 1e11 0 0 x 0\n")


def write_cm(folder, fc):
    z, T_cm = cm_two_port(fc)
    with open(Path(folder) / "ota_cm.dat", "w") as fh:
        fh.write(" frequency" + "".join(f" {n} {n}" for n in ("z11", "z12", "z21", "z22")) + "\n")
        for k in range(fc.size):
            fh.write(f" {fc[k]:.10e}" + "".join(f" {v[k].real:.10e} {v[k].imag:.10e}" for v in z) + "\n")
    return T_cm


def two_pole(f, a0=2000.0, p1=20e3, p2=100e6):
    s = 2j * np.pi * np.asarray(f, float)
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def loop_figures(beta, a0=2000.0, p1=20e3, p2=100e6):
    """Crossover (Hz) and phase margin of beta times two_pole, on a fine grid."""
    fine = np.logspace(6, 9, 300001)
    t = beta * two_pole(fine, a0, p1, p2)
    k = np.argmin(abs(abs(t) - 1))
    return fine[k], 180 + np.degrees(np.angle(t[k]))


class OTA1Posts(unittest.TestCase):
    """ota1_loop and ota1_ac read both phases' loops; ota_ac (OTA2) reads the integration phase only."""

    def write_loop(self, folder, name, A, T, f, garble=False):
        write_loop(folder, name, A, T, f, garble)

    def write_cm(self, folder):
        write_cm(folder, np.logspace(3, 10, 701))

    def integration_phase(self, folder, points):
        """The ph2 loop (beta 0.7 on two_pole) and the common-mode file; returns f and A."""
        f = np.logspace(3, 10, points)
        A = two_pole(f)
        self.write_loop(folder, "ota_ac.dat", A, 0.7 * A, f)
        self.write_cm(folder)
        return f, A

    def post(self, bench, folder):
        r = subprocess.run([sys.executable, "-m", "meas", bench], cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=folder),
                           capture_output=True, text=True)
        return r.returncode, {k: float(v) for k, v in (ln.split(" = ") for ln in r.stdout.splitlines())}

    def test_lower_margin_in_both_orders(self):
        f = np.logspace(3, 10, 1401)
        A2 = two_pole(f)
        A1 = two_pole(f, a0=1500.0, p2=80e6)
        for beta2, beta1 in ((0.5, 1.0), (1.0, 0.5)):
            with tempfile.TemporaryDirectory() as tmp:
                self.write_loop(tmp, "ota_ac.dat", A2, beta2 * A2, f)
                self.write_loop(tmp, "ota_ac_ph1.dat", A1, beta1 * A1, f)
                code, figs = self.post("ota1_loop", tmp)
                self.assertEqual(code, 0)
                fc2, pm2 = loop_figures(beta2)
                fc1, pm1 = loop_figures(beta1, a0=1500.0, p2=80e6)
                self.assertAlmostEqual(figs["pm_ph2_deg"], pm2, delta=0.2)
                self.assertAlmostEqual(figs["pm_ph1_deg"], pm1, delta=0.2)
                self.assertAlmostEqual(figs["pm_deg"], min(pm1, pm2), delta=0.2)
                self.assertEqual(figs["pm_phase"], 1 if pm1 < pm2 else 2)
                # gain and beta fu are the integration phase's
                self.assertAlmostEqual(figs["gain_db"], 20 * np.log10(2000.0), delta=0.05)
                self.assertAlmostEqual(figs["beta_fu_mhz"], fc2 / 1e6, delta=0.01 * fc2 / 1e6)
                self.assertAlmostEqual(figs["beta_fu_ph1_mhz"], fc1 / 1e6, delta=0.01 * fc1 / 1e6)
                self.assertNotIn("cm_pm_deg", figs)

    def test_ota1_ac_adds_the_common_mode_loop(self):
        f = np.logspace(3, 10, 1401)
        A = two_pole(f)
        with tempfile.TemporaryDirectory() as tmp:
            self.write_loop(tmp, "ota_ac.dat", A, 0.7 * A, f)
            self.write_loop(tmp, "ota_ac_ph1.dat", A, 0.8 * A, f)
            self.assertEqual(self.post("ota1_ac", tmp)[0], 1)   # ota_cm.dat is missing
            self.write_cm(tmp)
            code, figs = self.post("ota1_ac", tmp)
            self.assertEqual(code, 0)
            fc = np.logspace(3, 10, 701)
            pm_ref, _ = core.phase_margin(fc, cm_two_port(fc)[1])
            self.assertAlmostEqual(figs["cm_pm_deg"], pm_ref, delta=0.05)
            self.assertEqual(figs["pm_phase"], 1)

    def test_missing_or_garbled_phase_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            f, A = self.integration_phase(tmp, 701)
            for bench in ("ota1_loop", "ota1_ac"):
                code, figs = self.post(bench, tmp)
                self.assertEqual(code, 1)
                self.assertEqual(figs, {})
            self.write_loop(tmp, "ota_ac_ph1.dat", A, 0.8 * A, f, garble=True)
            self.assertEqual(self.post("ota1_loop", tmp)[0], 1)
            self.write_loop(tmp, "ota_ac_ph1.dat", A, -0.8 * A, f)   # a loop of the wrong sign
            self.assertEqual(self.post("ota1_loop", tmp)[0], 1)
            self.write_loop(tmp, "ota_ac_ph1.dat", A[:300], 0.8 * A[:300], f[:300])   # never crosses unity
            self.assertEqual(self.post("ota1_loop", tmp)[0], 1)

    def test_ota2_reads_the_integration_phase_only(self):
        with tempfile.TemporaryDirectory() as tmp:
            f, A = self.integration_phase(tmp, 1401)
            code, before = self.post("ota_ac", tmp)
            self.assertEqual(code, 0)
            fc2, pm2 = loop_figures(0.7)
            self.assertAlmostEqual(before["pm_deg"], pm2, delta=0.2)
            # a sampling-phase file beside it, with a lower margin, changes nothing
            self.write_loop(tmp, "ota_ac_ph1.dat", A, 1.0 * A, f)
            code, after = self.post("ota_ac", tmp)
            self.assertEqual(code, 0)
            self.assertEqual(after, before)
            self.assertNotIn("pm_phase", after)


if __name__ == "__main__":
    unittest.main()
