import numpy as np
import pytest

from measure.records import RecordError
from measure.sndr import band_power, sndr_db
from tests.cases.sndr_records import (BAND_HZ, CLOCK_HZ, COHERENT_CLOCKS, INCOHERENT_CLOCKS, TONE_HZ,
                                      second_order_shaped, shaped_band_power, sine, white)
from tests.ideal_loop import run

N = COHERENT_CLOCKS
IN_BAND = 2 * BAND_HZ / CLOCK_HZ
SEEDS = range(8)


def sndr(record, **options):
    return sndr_db(record, CLOCK_HZ, TONE_HZ, BAND_HZ, **options)


def expected_db(noise_power, amplitude=0.375):
    return 10 * np.log10(amplitude ** 2 / 2 / noise_power)


# the known answers are means over eight fixed seeds, since one record's band scatters by about 0.4 dB
@pytest.mark.parametrize("sigma", [1e-4, 1e-5])
def test_sine_with_white_noise_gives_its_snr(sigma):
    measured = np.mean([sndr(sine(N) + white(N, sigma, seed)) for seed in SEEDS])
    assert measured == pytest.approx(expected_db(sigma ** 2 * IN_BAND), abs=0.5)


def test_doubled_amplitude_reads_6_db_more():
    noise = white(N, 1e-4, 2)
    assert sndr(sine(N, 0.75) + noise) - sndr(sine(N, 0.375) + noise) == pytest.approx(6.02, abs=0.1)


def test_second_order_shaped_noise_gives_its_figure():
    measured = np.mean([sndr(sine(N) + second_order_shaped(N, 1.0, seed)) for seed in SEEDS])
    assert measured == pytest.approx(expected_db(shaped_band_power(1.0)), abs=0.5)


@pytest.mark.parametrize("seed", SEEDS)
def test_rectangular_window_shows_end_state_error(seed):
    # the shaped noise's change of state across the record lands in every low bin
    record = sine(N) + second_order_shaped(N, 1.0, seed)
    assert sndr(record, window_name="rectangular") < sndr(record) - 10


def test_ideal_loop_reads_84_db_and_a_rectangular_window_caps_it():
    # a record over which v1 changes by 0.375 V, as in the failing case of the rectangular window
    lead = 2050
    bits, first = run(sine(lead + N + 1, phase=0.0))
    assert abs(first[lead + N] - first[lead]) >= 0.25
    record = 2.0 * bits[lead:lead + N] - 1
    assert sndr(record) >= 84
    assert sndr(record, window_name="rectangular") < 70


def test_white_noise_band_power():
    sigma = 1e-3
    measured = np.mean([band_power(white(N, sigma, seed), CLOCK_HZ, BAND_HZ) for seed in SEEDS])
    assert measured == pytest.approx(sigma ** 2 * IN_BAND, rel=0.05)


def test_incoherent_record_raises():
    with pytest.raises(RecordError, match="whole number"):
        sndr(sine(INCOHERENT_CLOCKS))


def test_truncated_empty_and_garbled_records_raise():
    with pytest.raises(RecordError):
        sndr(sine(N)[:-2560], length=N)
    with pytest.raises(RecordError):
        sndr([])
    record = sine(N)
    record[100] = np.nan
    with pytest.raises(RecordError):
        sndr(record)
    with pytest.raises(RecordError):
        sndr(np.zeros(N))
    with pytest.raises(RecordError):
        band_power(white(N, 1e-3, 0)[:100], CLOCK_HZ, BAND_HZ, length=N)


def test_dynamic_range_of_a_line_and_its_refusals():
    from benches.model import dynamic_range
    levels = np.arange(-80.0, 1.0, 2.0)
    sndrs = np.minimum(levels + 86.0, 80.0 - 0.5 * (levels + 10).clip(0) ** 2)
    assert dynamic_range(levels, sndrs) == pytest.approx(86.0, abs=0.01)
    assert dynamic_range(levels[::-1], sndrs[::-1]) == pytest.approx(86.0, abs=0.01)
    with pytest.raises(RecordError):
        dynamic_range(levels[-5:], sndrs[-5:])
    with pytest.raises(RecordError):
        dynamic_range(levels, np.full(levels.size, 40.0))
