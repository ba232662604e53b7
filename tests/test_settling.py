import numpy as np
import pytest

from measure.records import RecordError
from measure.settling import settle_time


def test_exponential_settles_at_known_time():
    tau, start = 1e-6, 2e-6
    t = np.linspace(0, 20e-6, 200001)
    v = np.where(t < start, 0.0, 1 - np.exp(-(t - start) / tau))
    assert settle_time(t, v, 1.0, 0.01, start) == pytest.approx(tau * np.log(100), rel=1e-3)
    assert settle_time(t, 2 * v, 2.0, 0.01, start) == pytest.approx(tau * np.log(200), rel=1e-3)


def test_falling_exponential_settles_at_known_time():
    tau = 0.5e-6
    t = np.linspace(0, 10e-6, 100001)
    v = 1.5 + 0.3 * np.exp(-t / tau)
    assert settle_time(t, v, 1.5, 0.003, 0.0) == pytest.approx(tau * np.log(100), rel=1e-3)


def test_waveform_ending_outside_band_raises():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(RecordError):
        settle_time(t, t * 1e6, 0.0, 0.01, 0.0)


def test_empty_waveform_raises():
    with pytest.raises(RecordError):
        settle_time([], [], 0.0, 0.01, 0.0)
