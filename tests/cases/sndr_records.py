"""Records for the SNDR code: the model's coherent record and the incoherent one that it replaced."""

import numpy as np

CLOCK_HZ = 2.56e6
TONE_HZ = 1e3
BAND_HZ = 10e3
COHERENT_CLOCKS = 74240
INCOHERENT_CLOCKS = 2 ** 16


def sine(clocks, amplitude=0.375, phase=0.3):
    return amplitude * np.sin(2 * np.pi * TONE_HZ * np.arange(clocks) / CLOCK_HZ + phase)


def white(clocks, sigma, seed):
    return np.random.default_rng(seed).normal(0.0, sigma, clocks)


def second_order_shaped(clocks, sigma, seed):
    """White noise through (1 - z^-1)^2, started from its own earlier samples rather than from zero."""
    source = white(clocks + 2, sigma, seed)
    return source[2:] - 2 * source[1:-1] + source[:-2]


def shaped_band_power(sigma, band_hz=BAND_HZ, clock_hz=CLOCK_HZ):
    """In-band power of second_order_shaped: sigma^2 / pi times the integral of (2 sin(w/2))^4 from 0 to the band."""
    edge = 2 * np.pi * band_hz / clock_hz
    return sigma ** 2 / np.pi * 16 * (3 * edge / 8 - np.sin(edge) / 2 + np.sin(2 * edge) / 16)
