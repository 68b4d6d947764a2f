import math
import operator
from dataclasses import dataclass

import numpy as np
from scipy.signal.windows import blackmanharris

# The slope is fitted from 1/16 of the band edge up to the edge (bins 64 to 1024 of a 2^18 record),
# because below it the bands hold few bins, and the record's ends, leaking through the window's end
# values (6e-5), can outweigh the noise shaped by (1 - z^-1)^2 in a single record.
SLOPE_LOW_FRACTION = 1.0 / 16.0
BANDS_PER_DECADE = 10


@dataclass
class NoiseSpectrum:
    power: np.ndarray             # power a bin from DC to the band edge (FS^2)
    valid: np.ndarray             # True where a bin holds noise only


@dataclass
class Inband:
    signal: float                 # power of the bins signal_bin +- half_width (FS^2)
    noise: float                  # noise and distortion in the band, less the DC and signal bins (FS^2)
    spectrum: NoiseSpectrum


# INPUT CHECKS

def _whole(value, name, least):
    try:
        number = operator.index(value)
    except TypeError:
        raise ValueError(f"{name} must be an integer, not {value!r}") from None
    if number < least:
        raise ValueError(f"{name} must be at least {least}, not {number}")
    return number


def _record(v, power_of_2):
    try:
        x = np.asarray(v, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the record is not a numeric array") from None
    if x.ndim != 1:
        raise ValueError(f"the record must be 1-D, not of shape {x.shape}")
    if x.size == 0:
        raise ValueError("the record is empty")
    if not np.all(np.isfinite(x)):
        raise ValueError("the record holds non-finite values")
    if power_of_2 and (x.size < 2 or x.size & (x.size - 1)):
        raise ValueError(f"the record's length {x.size} is not a power of 2")
    return x


def _check_spectrum(spectrum):
    power = np.asarray(getattr(spectrum, "power", None), dtype=float)
    valid = np.asarray(getattr(spectrum, "valid", None))
    if power.ndim != 1 or power.size < 2:
        raise ValueError("a noise spectrum needs a 1-D power array of two bins or more")
    if valid.shape != power.shape or valid.dtype != bool:
        raise ValueError("a noise spectrum needs a boolean mask of the power's shape")
    if not np.all(np.isfinite(power)) or np.any(power < 0.0):
        raise ValueError("the noise spectrum holds negative or non-finite powers")
    return power, valid


def band_edge(n, osr):
    """The last bin of the signal band of an n-point record, n / (2 osr)."""
    osr = _whole(osr, "osr", 1)
    if n % (2 * osr):
        raise ValueError(f"a {n}-point record has no whole band edge at OSR {osr}")
    return n // (2 * osr)


# SPECTRA

def power_spectrum(v):
    """One-sided power a bin of the Blackman-Harris windowed record, scaled so that a sine of
    amplitude A sums to A^2/2 over its bins and white noise of variance s^2 gives 2 s^2 / n a bin."""
    x = _record(v, power_of_2=True)
    n = x.size

    # Periodic form of the window, so that a coherent tone spreads over exactly +-3 bins.
    window = blackmanharris(n, sym=False)
    power = np.abs(np.fft.rfft(x * window)) ** 2 / (n * np.sum(window ** 2))
    power[1:-1] *= 2.0
    return power


def noise_spectrum(v, osr=128, dc_bins=4):
    """The in-band spectrum of a record without a signal, the DC bins marked as not noise."""
    x = _record(v, power_of_2=True)
    dc_bins = _whole(dc_bins, "dc_bins", 0)
    edge = band_edge(x.size, osr)
    if edge <= dc_bins:
        raise ValueError(f"the band edge (bin {edge}) is not above the DC bins 0 to {dc_bins}")
    power = power_spectrum(x)
    valid = np.ones(edge + 1, dtype=bool)
    valid[:dc_bins + 1] = False
    return NoiseSpectrum(power[:edge + 1], valid)


def inband_powers(v, signal_bin, osr=128, dc_bins=4, half_width=4):
    """Signal power, in-band noise and distortion power, and the in-band noise spectrum of a record
    holding a tone at signal_bin."""
    signal_bin = _whole(signal_bin, "signal_bin", 1)
    half_width = _whole(half_width, "half_width", 0)
    spectrum = noise_spectrum(v, osr, dc_bins)
    edge = spectrum.power.size - 1
    low, high = signal_bin - half_width, signal_bin + half_width
    if low <= dc_bins:
        raise ValueError(f"signal bins {low} to {high} reach the DC bins 0 to {dc_bins}")
    if high > edge:
        raise ValueError(f"signal bins {low} to {high} pass the band edge (bin {edge})")

    spectrum.valid[low:high + 1] = False
    if not spectrum.valid.any():
        raise ValueError("no noise bins are left in the band")
    signal = float(np.sum(spectrum.power[low:high + 1]))
    noise = float(np.sum(spectrum.power[spectrum.valid]))
    return Inband(signal, noise, spectrum)


def sndr_db(v, signal_bin, osr=128, dc_bins=4, half_width=4):
    """In-band SNDR of a record with a tone at signal_bin (dB)."""
    powers = inband_powers(v, signal_bin, osr, dc_bins, half_width)
    if powers.noise <= 0.0 or powers.signal <= 0.0:
        raise ValueError("the signal or the in-band noise is zero, so the SNDR has no value")
    return 10.0 * math.log10(powers.signal / powers.noise)


def mean_noise_spectrum(spectra):
    """Each bin's power averaged over the records in which it holds noise."""
    checked = [_check_spectrum(spectrum) for spectrum in spectra]
    if not checked:
        raise ValueError("no spectra to average")
    if len({power.size for power, _ in checked}) != 1:
        raise ValueError("the spectra differ in length")

    power = np.array([power for power, _ in checked])
    valid = np.array([valid for _, valid in checked])
    counts = valid.sum(axis=0)
    total = np.where(valid, power, 0.0).sum(axis=0)
    mean = np.divide(total, counts, out=np.zeros_like(total), where=counts > 0)
    return NoiseSpectrum(mean, counts > 0)


# SLOPE

def noise_slope_db_dec(spectrum, low_bin=None, high_bin=None, bands_per_decade=BANDS_PER_DECADE):
    """Slope of the noise spectrum (dB/decade): a least-squares line through the mean power a bin
    of log-spaced bands against log10 of each band's centre bin."""
    power, valid = _check_spectrum(spectrum)
    edge = power.size - 1
    low = max(1, round(edge * SLOPE_LOW_FRACTION)) if low_bin is None else _whole(low_bin, "low_bin", 1)
    high = edge if high_bin is None else _whole(high_bin, "high_bin", 1)
    bands_per_decade = _whole(bands_per_decade, "bands_per_decade", 1)
    if high > edge or low >= high:
        raise ValueError(f"the fit range {low} to {high} is not within bins 1 to {edge}")

    # Mean a bin, not the band's sum, so that the widening bands add no decade of their own.
    count = max(1, math.ceil(bands_per_decade * math.log10((high + 1) / low)))
    bounds = np.unique(np.ceil(np.geomspace(low, high + 1, count + 1)).astype(int))
    centres, levels = [], []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        bins = np.arange(start, stop)[valid[start:stop]]
        if bins.size == 0:
            continue
        mean = power[bins].mean()
        if mean <= 0.0:
            raise ValueError(f"no noise power in bins {start} to {stop - 1}")
        centres.append(math.log10(bins.mean()))
        levels.append(10.0 * math.log10(mean))
    if len(centres) < 3:
        raise ValueError(f"only {len(centres)} bands hold noise bins between bins {low} and {high}")
    return float(np.polyfit(centres, levels, 1)[0])


# RMS

def rms(x):
    """Root mean square of a 1-D finite array."""
    values = _record(x, power_of_2=False)
    return float(np.sqrt(np.mean(values ** 2)))
