"""Settling time of a sampled waveform."""

import numpy as np

from .records import RecordError


def settle_time(times, values, final, tolerance, start):
    """Time after `start` from which every later value lies within `tolerance` of `final`.

    The waveform must end inside the band, and must have samples after start.
    """
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.size == 0 or times.shape != values.shape:
        raise RecordError("the waveform is empty or its columns differ in length")
    if np.any(np.diff(times) < 0):
        raise RecordError("the time column goes backwards")
    after = times >= start
    if not np.any(after):
        raise RecordError("no sample after the start time")
    outside = after & (np.abs(values - final) > tolerance)
    if outside[-1]:
        raise RecordError("the waveform ends outside the band, so it never settled")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(times[last + 1] - start)
