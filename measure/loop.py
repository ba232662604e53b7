"""Open-loop gain, unity-gain frequency and phase margin from an RC loop-closing AC run.

The record is ngspice's wrdata of the output phasor against an input of 1: frequency, real, imaginary.
The loop that holds the operating point (R from the output to the inverting input, C to ground)
closes below a corner where the response rises at 20 dB a decade with about +90 degrees of phase.
Above it the response is the amplifier's own.
"""

import sys

import numpy as np

from .records import RecordError, print_figures, read_columns

MINIMUM_POINTS = 10


def response(path):
    rows = read_columns(path, 3, minimum_rows=MINIMUM_POINTS)
    frequency = rows[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise RecordError(f"{path}: the frequency column is not positive and rising")
    return frequency, rows[:, 1] + 1j * rows[:, 2]


def loop_figures(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise RecordError("the response is zero at some frequency")

    # phase referred to the low-frequency end, non-inverting
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)

    # the closing loop's corner is where its +90 degrees has fallen to 45
    above = np.nonzero(phase < 45)[0]
    if above.size == 0:
        raise RecordError("the phase never leaves the closing loop's high-pass region")
    corner = frequency[above[0]]
    decade = (frequency >= corner) & (frequency <= 10 * corner)
    dc_gain = magnitude[decade].max()

    # first fall through unity above the corner
    start = above[0]
    below = np.nonzero(magnitude[start:] < 1)[0]
    if below.size == 0:
        raise RecordError("the response never falls through unity gain")
    high = start + below[0]
    if high == start:
        raise RecordError("the response is below unity gain at the corner")
    low = high - 1
    log_f = np.log10(frequency[[low, high]])
    log_m = np.log10(magnitude[[low, high]])
    share = log_m[0] / (log_m[0] - log_m[1])
    log_unity = log_f[0] + share * (log_f[1] - log_f[0])
    unity_phase = phase[low] + share * (phase[high] - phase[low])

    # a phase that rose instead of falling (a right-half-plane pole) reads as a negative margin
    margin = (180 + unity_phase + 180) % 360 - 180

    return {
        "gain_db": 20 * np.log10(dc_gain),
        "ugf_mhz": 10**log_unity / 1e6,
        "pm_deg": margin,
    }


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m measure.loop LOOP_RECORD")
    frequency, gain = response(argv[1])
    print_figures(loop_figures(frequency, gain))


if __name__ == "__main__":
    main(sys.argv)
