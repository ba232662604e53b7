import numpy as np
import pytest

from benches.model import BAND_HZ, CLOCK_HZ, CLOCKS, PERIODS, compile_model, model_sndr
from tests.ideal_loop import bitstream

LEAD = 2048
TONE = 0.375 ** 2 / 2
IN_BAND = 2 * BAND_HZ / CLOCK_HZ
SEEDS = range(4)
# a flicker record's band power scatters by about 1 dB, since a few low bins hold most of it
FLICKER_SEEDS = range(12)


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return compile_model(folder), folder


def noise_power(sndr_db):
    return TONE / 10 ** (sndr_db / 10)


def mean_noise(model, arguments, seeds=SEEDS):
    """In-band noise power of the bitstream in volts squared, averaged over fixed seeds."""
    image, folder = model
    return np.mean([noise_power(model_sndr(image, dict(arguments, seed=seed), folder)[0]) for seed in seeds])


def test_ideal_model_is_the_ideal_recursion(model):
    image, folder = model
    sndr, terms = model_sndr(image, {"ktc": 0}, folder)
    bits = np.loadtxt(folder / "bits.txt", dtype=int)
    inputs = 0.375 * np.sin(2 * np.pi * PERIODS * np.arange(LEAD + CLOCKS) / CLOCKS)
    assert np.array_equal(bits, bitstream(inputs)[LEAD:])
    assert sndr >= 84
    assert terms["noise_ktc_db"] > 900


def test_injected_white_noise_gives_its_in_band_power(model):
    # 300 nV/sqrt(Hz) through (pi/2) beta UGF with beta = 4 / (4 + 1): in-band power 18 dB over quantization
    density, ugf = 300e-9, 20e6
    expected = density ** 2 * np.pi / 2 * 0.8 * ugf * IN_BAND
    quantization = mean_noise(model, {"ktc": 0})
    noisy = mean_noise(model, {"ktc": 0, "white1_v_per_rthz": density, "ugf1_hz": ugf})
    assert 10 * np.log10((noisy - quantization) / expected) == pytest.approx(0, abs=0.5)


def test_injected_flicker_noise_gives_its_in_band_power(model):
    flicker = 100e-6
    quantization = mean_noise(model, {"ktc": 0})
    noisy = mean_noise(model, {"ktc": 0, "flicker1_rms_v": flicker}, FLICKER_SEEDS)
    assert 10 * np.log10((noisy - quantization) / flicker ** 2) == pytest.approx(0, abs=0.5)


def test_switch_ktc_at_125_c_matches_its_line(model):
    image, folder = model
    _, terms = model_sndr(image, {"temp_c": 125, "cs1": 1e-12}, folder)
    expected = 10 * np.log10(TONE / (2 * 1.380649e-23 * 398.15 / 1e-12 * IN_BAND))
    assert terms["noise_ktc_db"] == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(89.1, abs=0.1)
