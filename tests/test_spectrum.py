import math
import unittest

import numpy as np
from scipy.signal.windows import hann

from model import spectrum
from model.spectrum import NoiseSpectrum

# Share of a coherent tone's power in each of its outermost bins (+-3) under the window
A0, A1, A2, A3 = 0.35875, 0.48829, 0.14128, 0.01168
OUTER_SHARE = (A3 / 2) ** 2 / (A0 ** 2 + (A1 ** 2 + A2 ** 2 + A3 ** 2) / 2)


def tone(n, bin_index, amplitude, phase=0.0):
    return amplitude * np.sin(2.0 * np.pi * bin_index * np.arange(n) / n + phase)


def shaped_noise(n, order, seed, sigma=1.0):
    """White Gaussian noise through (1 - z^-1)^order."""
    x = sigma * np.random.default_rng(seed).standard_normal(n + order)
    return np.diff(x, order) if order else x


def window_sndr_db(x, signal_bin, window, osr=128, dc_bins=4, half_width=4):
    """The estimator's bins under another window, for contrast."""
    n = x.size
    w = window(n)
    power = np.abs(np.fft.rfft(x * w)) ** 2
    edge = n // (2 * osr)
    signal = power[signal_bin - half_width:signal_bin + half_width + 1].sum()
    noise = power[dc_bins + 1:edge + 1].sum() - signal
    return 10.0 * math.log10(signal / noise)


class Sndr(unittest.TestCase):
    def test_tone_in_white_noise(self):
        for n, osr, signal_bin in ((2 ** 20, 128, 1001), (2 ** 18, 16, 3001)):
            with self.subTest(n=n, osr=osr):
                amplitude, sigma = 0.5, 4e-4
                x = tone(n, signal_bin, amplitude) + shaped_noise(n, 0, seed=7, sigma=sigma)
                edge = n // (2 * osr)
                kept = (edge - 4 - 9) / edge
                known = 10.0 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 / osr * kept))
                self.assertAlmostEqual(spectrum.sndr_db(x, signal_bin, osr=osr), known, delta=0.3)

                # powers on their own, so an average over records is right too
                powers = spectrum.inband_powers(x, signal_bin, osr=osr)
                self.assertAlmostEqual(powers.signal / (amplitude ** 2 / 2), 1.0, delta=0.01)
                self.assertAlmostEqual(powers.noise / (sigma ** 2 / osr * kept), 1.0, delta=0.08)

    def test_band_edge_is_inclusive(self):
        # A coherent tone spreads over exactly +-3 bins, so one three bins past the edge puts only
        # its outermost bin in the band.
        n, signal_bin, edge = 2 ** 16, 101, 256
        x = tone(n, signal_bin, 0.5)
        for offset, expected in ((3, 10 * math.log10(1 / OUTER_SHARE)), (-3, 0.0)):
            with self.subTest(offset=offset):
                y = x + tone(n, edge + offset, 0.5, phase=1.0)
                self.assertAlmostEqual(spectrum.sndr_db(y, signal_bin), expected, delta=0.01)
        y = x + tone(n, edge + 4, 0.5) + 1e-6 * shaped_noise(n, 0, seed=3)
        self.assertGreater(spectrum.sndr_db(y, signal_bin), 100.0)

    def test_dc_bins_excluded(self):
        # The same count at the low end: a tone at bin 2 reaches bin 5 with its outermost bin only.
        n, signal_bin = 2 ** 16, 101
        x = tone(n, signal_bin, 0.5)
        y = x + tone(n, 2, 0.5, phase=1.0)
        self.assertAlmostEqual(spectrum.sndr_db(y, signal_bin), 10 * math.log10(1 / OUTER_SHARE), delta=0.01)
        y = x + 0.3 + tone(n, 1, 0.5) + 1e-6 * shaped_noise(n, 0, seed=4)
        self.assertGreater(spectrum.sndr_db(y, signal_bin), 100.0)

    def test_half_width(self):
        # A coherent tone fills exactly +-3 bins, so half_width = 2 leaves both outermost ones as noise.
        n, signal_bin = 2 ** 16, 101
        x = tone(n, signal_bin, 0.5) + 1e-6 * shaped_noise(n, 0, seed=5)
        expected = 10 * math.log10((1 - 2 * OUTER_SHARE) / (2 * OUTER_SHARE))
        self.assertAlmostEqual(spectrum.sndr_db(x, signal_bin, half_width=2), expected, delta=0.01)
        self.assertGreater(spectrum.sndr_db(x, signal_bin, half_width=3), 100.0)

    def test_window_leakage(self):
        # A tone between bins with the noise 65 dB down: the rectangular and Hann windows leak
        # the tone over the band, the Blackman-Harris window does not.
        n, osr, amplitude = 2 ** 20, 128, 0.9
        sigma = math.sqrt(amplitude ** 2 / 2 * osr / 10 ** 6.5)
        x = tone(n, 1201.37, amplitude, phase=0.3) + shaped_noise(n, 0, seed=1, sigma=sigma)
        kept = (4096 - 13) / 4096
        known = 10.0 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 / osr * kept))
        self.assertAlmostEqual(spectrum.sndr_db(x, 1201), known, delta=0.3)
        self.assertLess(window_sndr_db(x, 1201, np.ones), known - 40.0)
        self.assertLess(window_sndr_db(x, 1201, lambda m: hann(m, sym=False)), known - 10.0)

    def test_garbled_records(self):
        good = tone(2 ** 12, 9, 0.5)
        cases = {
            "empty": ([], 9, {}),
            "nan": (np.where(np.arange(2 ** 12) == 7, np.nan, good), 9, {}),
            "inf": (np.where(np.arange(2 ** 12) == 7, np.inf, good), 9, {}),
            "length not a power of 2": (good[:3072], 9, {"osr": 64}),
            "2-D": (good.reshape(64, 64), 9, {}),
            "text": ("abc", 9, {}),
            "none": (None, 9, {}),
            "bin past the edge": (good, 14, {}),
            "bin on the DC bins": (good, 8, {}),
            "bin not whole": (good, 9.5, {}),
            "osr zero": (good, 9, {"osr": 0}),
            "osr not whole": (good, 9, {"osr": 1.5}),
            "band edge not whole": (good, 9, {"osr": 3}),
            "band inside the DC bins": (good[:1024], 9, {}),
            "negative half width": (good, 9, {"half_width": -1}),
        }
        for name, (record, signal_bin, options) in cases.items():
            with self.subTest(name=name), self.assertRaises(ValueError):
                spectrum.sndr_db(record, signal_bin, **options)
        for record in ([], good[:3000], good.reshape(64, 64), np.full(4096, np.nan)):
            with self.assertRaises(ValueError):
                spectrum.power_spectrum(record)
        noisy = good + 1e-4 * shaped_noise(2 ** 12, 0, seed=2)
        self.assertTrue(math.isfinite(spectrum.sndr_db(noisy, 9)))

    def test_silent_record(self):
        with self.assertRaises(ValueError):
            spectrum.sndr_db(np.zeros(2 ** 12), 9)


class Slope(unittest.TestCase):
    def test_shaped_white_noise(self):
        for order, expected in ((0, 0.0), (1, 20.0), (2, 40.0)):
            with self.subTest(order=order):
                x = shaped_noise(2 ** 18, order, seed=5)
                slope = spectrum.noise_slope_db_dec(spectrum.noise_spectrum(x, osr=32))
                self.assertAlmostEqual(slope, expected, delta=1.5)

    def test_tone_left_out(self):
        n, signal_bin = 2 ** 18, 401
        x = tone(n, signal_bin, 0.5) + shaped_noise(n, 2, seed=6, sigma=0.6)
        shape = spectrum.inband_powers(x, signal_bin, osr=32).spectrum
        self.assertAlmostEqual(spectrum.noise_slope_db_dec(shape), 40.0, delta=1.5)

    def test_averaged_records_with_tones(self):
        n, records = 2 ** 18, []
        for seed, signal_bin in enumerate((101, 307, 503, 701)):
            x = tone(n, signal_bin, 0.5) + shaped_noise(n, 2, seed=20 + seed, sigma=0.6)
            records.append(spectrum.inband_powers(x, signal_bin).spectrum)
        average = spectrum.mean_noise_spectrum(records)
        self.assertTrue(average.valid[101] and average.valid[701])
        self.assertAlmostEqual(spectrum.noise_slope_db_dec(average), 40.0, delta=1.5)

    def test_exact_power_laws(self):
        bins = np.arange(1025.0)
        for power, expected in ((0, 0.0), (2, 20.0), (4, 40.0)):
            with self.subTest(power=power):
                shape = NoiseSpectrum(np.maximum(bins, 1.0) ** power, bins > 4)
                self.assertAlmostEqual(spectrum.noise_slope_db_dec(shape), expected, delta=0.05)

    def test_mean_noise_spectrum(self):
        first = NoiseSpectrum(np.array([1.0, 2.0, 3.0, 4.0]), np.array([True, False, True, False]))
        second = NoiseSpectrum(np.array([3.0, 5.0, 7.0, 6.0]), np.array([True, True, False, False]))
        for order in ((first, second), (second, first)):
            average = spectrum.mean_noise_spectrum(order)
            np.testing.assert_allclose(average.power[:3], [2.0, 5.0, 3.0])
            np.testing.assert_array_equal(average.valid, [True, True, True, False])

    def test_garbled_spectra(self):
        bins = np.arange(1025.0)
        good = NoiseSpectrum(bins ** 2, bins > 4)
        cases = {
            "mask shape": NoiseSpectrum(bins ** 2, bins[:-1] > 4),
            "mask not boolean": NoiseSpectrum(bins ** 2, (bins > 4).astype(int)),
            "negative power": NoiseSpectrum(-bins ** 2, bins > 4),
            "nan power": NoiseSpectrum(np.where(bins == 100, np.nan, bins ** 2), bins > 4),
            "2-D power": NoiseSpectrum(np.ones((2, 3)), np.ones((2, 3), dtype=bool)),
            "no mask": NoiseSpectrum(bins ** 2, None),
            "not a spectrum": bins ** 2,
            "no valid bins": NoiseSpectrum(bins ** 2, bins < 0),
            "zero power": NoiseSpectrum(np.zeros(1025), bins > 4),
        }
        for name, shape in cases.items():
            with self.subTest(name=name), self.assertRaises(ValueError):
                spectrum.noise_slope_db_dec(shape)
        for name, options in {"past the edge": {"high_bin": 2000}, "reversed": {"low_bin": 500, "high_bin": 100},
                              "too narrow": {"low_bin": 500, "high_bin": 520}, "low zero": {"low_bin": 0}}.items():
            with self.subTest(name=name), self.assertRaises(ValueError):
                spectrum.noise_slope_db_dec(good, **options)
        with self.assertRaises(ValueError):
            spectrum.mean_noise_spectrum([])
        with self.assertRaises(ValueError):
            spectrum.mean_noise_spectrum([good, NoiseSpectrum(bins[:-1], bins[:-1] > 4)])


class Rms(unittest.TestCase):
    def test_known_signals(self):
        self.assertAlmostEqual(spectrum.rms(tone(1000, 7, 0.3)), 0.3 / math.sqrt(2), places=12)
        self.assertAlmostEqual(spectrum.rms(np.full(17, -0.25)), 0.25, places=12)
        self.assertAlmostEqual(spectrum.rms([3.0, -4.0]), math.sqrt(12.5), places=12)
        self.assertAlmostEqual(spectrum.rms([0.5]), 0.5, places=12)

    def test_garbled(self):
        for name, values in {"empty": [], "nan": [1.0, np.nan], "inf": [np.inf], "2-D": np.ones((2, 2)),
                             "text": ["a", "b"], "none": None, "scalar": 1.0}.items():
            with self.subTest(name=name), self.assertRaises(ValueError):
                spectrum.rms(values)


if __name__ == "__main__":
    unittest.main()
