"""Signal to noise and distortion of a coherent record: mean removed, Hann window, tone and band bins.

The window's noise bandwidth is taken into account by scaling each bin by the window's power sum, so that the
summed bins of a tone and of white noise both give their power. The mean is taken with the window's weights: a
plain mean carries the change of the loop's state across the record, and the window then puts that into bin 1.
"""

import numpy as np

from .records import RecordError

WHOLE_PERIODS_TOLERANCE = 1e-9
TONE_SPREAD = {"hann": 1, "rectangular": 0}


def window(name, length):
    if name == "hann":
        return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)
    if name == "rectangular":
        return np.ones(length)
    raise ValueError(f"unknown window {name!r}")


def bin_powers(record, name="hann"):
    """One-sided power of each bin of the mean-removed, windowed record, in the record's units squared."""
    weights = window(name, len(record))
    mean = np.sum(weights * record) / np.sum(weights)
    spectrum = np.fft.rfft((record - mean) * weights)
    return 2 * np.abs(spectrum) ** 2 / (len(record) * np.sum(weights ** 2))


def checked(record, sample_rate, tone_hz, length):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size == 0:
        raise RecordError("the record is empty")
    if length is not None and record.size != length:
        raise RecordError(f"the record holds {record.size} samples, {length} expected")
    if not np.all(np.isfinite(record)):
        raise RecordError("the record holds a value that is not finite")
    periods = record.size * tone_hz / sample_rate
    if abs(periods - round(periods)) > WHOLE_PERIODS_TOLERANCE * max(periods, 1):
        raise RecordError(f"the record holds {periods:.6g} periods of the tone, not a whole number")
    return record, int(round(periods))


def band_bins(record, sample_rate, band_hz):
    last = int(np.floor(len(record) * band_hz / sample_rate + WHOLE_PERIODS_TOLERANCE))
    if last < 1 or last >= len(record) // 2:
        raise RecordError(f"the band of {band_hz:g} Hz holds no bin of this record")
    return last


def sndr_db(record, sample_rate, tone_hz, band_hz, window_name="hann", length=None):
    """Tone power over the power of every other bin from bin 1 to the band edge, in dB."""
    record, tone_bin = checked(record, sample_rate, tone_hz, length)
    last = band_bins(record, sample_rate, band_hz)
    spread = TONE_SPREAD[window_name]
    if tone_bin - spread < 1 or tone_bin + spread > last:
        raise RecordError(f"the tone in bin {tone_bin} does not lie inside the band")
    powers = bin_powers(record, window_name)
    tone = np.sum(powers[tone_bin - spread:tone_bin + spread + 1])
    rest = np.sum(powers[1:last + 1]) - tone
    if tone <= 0 or rest <= 0:
        raise RecordError("the record holds no tone or no noise in the band")
    return float(10 * np.log10(tone / rest))


def band_power(record, sample_rate, band_hz, length=None):
    """Power of bins 1 to the band edge of the mean-removed, Hann-windowed record, in the record's units squared."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size == 0 or (length is not None and record.size != length):
        raise RecordError("the record is empty or not of the expected length")
    if not np.all(np.isfinite(record)):
        raise RecordError("the record holds a value that is not finite")
    last = band_bins(record, sample_rate, band_hz)
    return float(np.sum(bin_powers(record)[1:last + 1]))
