import numpy as np
import pytest

from measure.bitstream import dc_input, sinc2, sinc2_gain, tone_dbfs
from measure.records import RecordError
from tests.ideal_loop import bitstream, sine

LEAD = 5
CLOCKS = 286


def record(inputs):
    bits = np.concatenate([np.zeros(LEAD, dtype=int), bitstream(inputs)])
    ready = np.concatenate([np.zeros(LEAD, dtype=int), np.ones(len(inputs), dtype=int)])
    return bits, ready


def test_tone_of_ideal_loop_at_minus_6_dbfs():
    # the failing case of the tone figure: 2 mV offset, sine starting at its peak
    bits, ready = record(sine(CLOCKS, 0.375, offset=0.002))
    assert tone_dbfs(bits, ready, LEAD) == pytest.approx(-6.02, abs=0.05)


def test_tone_follows_amplitude():
    bits, ready = record(sine(CLOCKS, 0.1875, phase=0.7))
    assert tone_dbfs(bits, ready, LEAD) == pytest.approx(-12.04, abs=0.15)


def test_record_shifted_against_ready_raises():
    bits, ready = record(sine(CLOCKS + 2, 0.375))
    for start in (LEAD - 1, LEAD + 1):
        with pytest.raises(RecordError):
            tone_dbfs(bits, ready, start)


def test_short_record_raises():
    bits, ready = record(sine(CLOCKS - 1, 0.375))
    with pytest.raises(RecordError):
        tone_dbfs(bits, ready, LEAD)


def test_empty_and_garbled_records_raise():
    with pytest.raises(RecordError):
        tone_dbfs([], [], 0)
    bits, ready = record(sine(CLOCKS, 0.375))
    bits = bits.astype(float)
    bits[LEAD + 10] = 0.5
    with pytest.raises(RecordError):
        tone_dbfs(bits, ready, LEAD)


def test_sinc2_gain_matches_filter():
    n = np.arange(2000)
    tone = np.cos(2 * np.pi * n / 256)
    out = sinc2(tone)
    assert np.max(np.abs(out[300:1800])) == pytest.approx(sinc2_gain(1, 256), rel=1e-3)
    assert sinc2_gain(1, 256) == pytest.approx(0.98726, abs=1e-4)


@pytest.mark.parametrize("level", [-0.375, 0.375])
def test_dc_density_gives_input_with_its_sign(level):
    bits, ready = record(np.full(128 + 30, level))
    assert dc_input(bits, ready, LEAD, 128) == pytest.approx(level, abs=0.003)
