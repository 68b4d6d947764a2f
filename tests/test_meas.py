"""Short tests of the project's measurement code (meas/): known answers, both orders where a worst
is picked, and missing or garbled input, which must fail."""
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

    def test_trip_offset(self):
        up = np.arange(-20e-3, 20.01e-3, 0.5e-3)
        vin = np.concatenate((up, up[::-1][1:]))
        dec = np.concatenate(((up > 3.1e-3).astype(int), (up[::-1][1:] > 0.9e-3).astype(int)))
        off, (u, dn) = core.trip_offset(vin, dec)
        self.assertAlmostEqual(u, 3.25e-3, places=6)
        self.assertAlmostEqual(dn, 0.75e-3, places=6)
        self.assertAlmostEqual(off, 2.0e-3, places=6)
        off_neg, _ = core.trip_offset(vin, (vin > -2.1e-3).astype(int))
        self.assertAlmostEqual(off_neg, -2.25e-3, places=6)   # the sign is kept
        with self.assertRaises(MeasureError):
            core.trip_offset(up, (up > 0).astype(int))   # never falls
        with self.assertRaises(MeasureError):
            core.trip_offset(vin, np.zeros(vin.size, int))  # never trips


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
            for bench in ("ota_ac", "comp_res", "mod_dc", "mod_agree"):
                r = subprocess.run([sys.executable, "-m", "meas", bench], cwd=ROOT, env=env,
                                   capture_output=True, text=True)
                self.assertEqual(r.returncode, 1, bench)
                self.assertNotIn(" = ", r.stdout)

    def test_ota_ac_known(self):
        with tempfile.TemporaryDirectory() as tmp:
            f = np.logspace(0, 10, 401)
            s = 2j * np.pi * f
            A = 2000 / ((1 + s / (2 * np.pi * 20e3)) * (1 + s / (2 * np.pi * 100e6)))
            T_ = 0.5 * A
            with open(Path(tmp) / "ota_ac.dat", "w") as fh:
                fh.write(" frequency A A T T\n")
                for k in range(f.size):
                    fh.write(f" {f[k]:.8e} {A[k].real:.8e} {A[k].imag:.8e} {T_[k].real:.8e} {T_[k].imag:.8e}\n")
            env = dict(os.environ, SIGNOFF_DIR=tmp)
            r = subprocess.run([sys.executable, "-m", "meas", "ota_ac"], cwd=ROOT, env=env,
                               capture_output=True, text=True)
            self.assertEqual(r.returncode, 0, r.stderr)
            figs = dict(ln.split(" = ") for ln in r.stdout.splitlines())
            self.assertAlmostEqual(float(figs["gain_db"]), 66.02, delta=0.05)
            self.assertAlmostEqual(float(figs["beta_fu_mhz"]), 20.0, delta=1.5)


if __name__ == "__main__":
    unittest.main()
