"""Bitstream figures of the modulator: the sinc2 filter, the tone at one period, and the DC density of ones."""

from pathlib import Path

import numpy as np

from .records import RecordError

TAPS = 16
FILTER_LENGTH = 2 * (TAPS - 1)
PERIOD = 256
FULL_SCALE_V = 0.75


def signed(bits):
    bits = np.asarray(bits, dtype=float)
    if bits.size == 0:
        raise RecordError("the bitstream is empty")
    if not np.all((bits == 0) | (bits == 1)):
        raise RecordError("the bitstream holds values other than 0 and 1")
    return 2 * bits - 1


def read_bits(path, length):
    """A bit file of one 0 or 1 a line, as +1 and -1. A missing file, another line or another length raises."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such bitstream")
    bits = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        word = line.strip()
        if word not in ("0", "1"):
            raise RecordError(f"{path}:{number}: {line[:40]!r} is not a bit 0 or 1")
        bits.append(int(word))
    if len(bits) != length:
        raise RecordError(f"{path}: {len(bits)} bits, {length} expected")
    return 2.0 * np.array(bits) - 1


def sinc2(values, taps=TAPS):
    """Two cascaded boxcars of `taps` taps with unit DC gain, only where the whole filter has data."""
    box = np.ones(taps) / taps
    kernel = np.convolve(box, box)
    return np.convolve(values, kernel, mode="valid")


def sinc2_gain(frequency, sample_rate, taps=TAPS):
    x = np.pi * frequency / sample_rate
    return abs(np.sin(taps * x) / (taps * np.sin(x))) ** 2


def after_ready(bits, ready, start, length):
    """The record from start, which must be the first sample with READY high, checked both ways."""
    bits, ready = np.asarray(bits), np.asarray(ready)
    if bits.shape != ready.shape:
        raise RecordError("the bit and READY records differ in length")
    if start < 1 or start >= len(ready) or ready[start - 1] != 0 or not np.all(ready[start:] == 1):
        raise RecordError(f"sample {start} is not the first of an unbroken run of READY")
    if len(bits) - start < length:
        raise RecordError(f"{len(bits) - start} bits after READY, {length} needed")
    return bits[start:start + length]


def tone_dbfs(bits, ready, start, period=PERIOD, taps=TAPS):
    """The one-period component of the sinc2-filtered bits, in dB of full scale, corrected for the filter's gain."""
    record = signed(after_ready(bits, ready, start, period + 2 * (taps - 1)))
    filtered = sinc2(record, taps)
    window = filtered[:period]
    component = 2 * abs(np.sum(window * np.exp(-2j * np.pi * np.arange(period) / period))) / period
    return 20 * np.log10(component / sinc2_gain(1, period, taps))


def dc_input(bits, ready, start, clocks, taps=TAPS):
    """Input estimate in volts from VCM: the mean of `clocks` sinc2 outputs, times full scale."""
    record = signed(after_ready(bits, ready, start, clocks + 2 * (taps - 1)))
    return float(np.mean(sinc2(record, taps)[:clocks])) * FULL_SCALE_V
