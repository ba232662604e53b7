"""The ideal second-order loop of the architecture, for known answers in the tests."""

import numpy as np

A1, A2, B2, VREF = 0.25, 0.5, 0.5, 0.75


def run(inputs, v1=0.0, v2=0.0):
    """Bits (1 for VREFP) of the recursion v1 += a1 (u - y Vref), v2 += a2 (v1 - b2 y Vref), y = sign(v2), and v1
    before each step."""
    bits, first = [], []
    for u in inputs:
        y = 1.0 if v2 >= 0 else -1.0
        bits.append(int(y > 0))
        first.append(v1)
        v2 += A2 * (v1 - B2 * y * VREF)
        v1 += A1 * (u - y * VREF)
    return np.array(bits), np.array(first)


def bitstream(inputs, v1=0.0, v2=0.0):
    return run(inputs, v1, v2)[0]


def sine(clocks, amplitude, period=256, phase=0.0, offset=0.0):
    n = np.arange(clocks)
    return amplitude * np.cos(2 * np.pi * n / period + phase) + offset
