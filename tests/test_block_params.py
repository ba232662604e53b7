from pathlib import Path

import numpy as np
import pytest

from benches.block_params import (BAND, BlockError, NetlistError, bias_resistor, capacitor_groups, high_times,
                                  noise_fit, slew_rates, spice_number, subcircuit)

CASES = Path(__file__).resolve().parent / "cases"


def names(units):
    return sorted(unit.name for unit in units)


@pytest.mark.parametrize("text, value", [("18.26u", 18.26e-6), ("1.826e-05", 1.826e-5), ("15f", 15e-15),
                                         ("2.0e-14", 2e-14), ("10meg", 1e7), ("3p", 3e-12), ("100", 100.0)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_capacitors_are_grouped_by_their_nodes():
    groups, cx1 = capacitor_groups((CASES / "block_params_caps.spice").read_text())
    assert names(groups["ci1"]) == ["X0", "X3", "X6", "X8"]
    assert names(groups["cs1"]) == ["X4", "X7"]
    assert names(groups["cs2"]) == ["XCs2"]
    assert names(groups["cr2"]) == ["XCr2"]
    assert names(groups["ci2"]) == ["XCi2a", "XCi2b"]
    assert {(unit.w, unit.l) for unit in groups["ci1"] + groups["cs1"]} == {(18.26e-6, 18.26e-6)}
    assert cx1 == pytest.approx(40e-15)


def test_no_parasitics_on_x1_reads_none():
    text = (CASES / "block_params_caps.spice").read_text()
    bare = "\n".join(line for line in text.splitlines() if not line.startswith("Cw"))
    assert capacitor_groups(bare)[1] is None


def test_unterminated_subcircuit_fails():
    with pytest.raises(NetlistError, match="int1_sc"):
        capacitor_groups((CASES / "block_params_unterminated.spice").read_text())


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError, match="no .subckt int2_sc"):
        capacitor_groups((CASES / "block_params_no_int2.spice").read_text())


def test_duplicate_subcircuit_fails():
    text = (CASES / "block_params_caps.spice").read_text()
    with pytest.raises(NetlistError, match="defined 2 times"):
        subcircuit(text + text, "int2_sc")


def test_unit_outside_every_group_fails():
    text = (CASES / "block_params_caps.spice").read_text().replace("XCr2 top2 botr", "XCr2 top2 VSS")
    with pytest.raises(NetlistError, match="XCr2"):
        capacitor_groups(text)


def test_sampling_units_tied_to_vss_fail():
    text = (CASES / "block_params_caps.spice").read_text().replace("X7 bot1 top1", "X7 bot1 VSS")
    with pytest.raises(NetlistError, match="Cs1"):
        capacitor_groups(text)


def test_noise_fit_recovers_white_and_flicker():
    frequency = np.logspace(0, 8, 161)
    white, flicker, exponent = 15e-9, 3e-11, 1.05
    density = np.sqrt(white**2 + flicker / frequency**exponent)
    fitted = noise_fit(frequency, density, BAND[0], 1e6)
    assert fitted[0] == pytest.approx(white, rel=1e-3)
    assert fitted[1] == pytest.approx(flicker, rel=1e-2)
    assert fitted[2] == pytest.approx(exponent, abs=2e-3)


def test_noise_fit_refuses_a_spectrum_it_cannot_follow():
    frequency = np.logspace(0, 8, 161)
    density = 15e-9 * (1 + 0.5 * np.sin(np.log(frequency)))
    with pytest.raises(BlockError):
        noise_fit(frequency, density, BAND[0], 1e6)


def test_high_times_of_a_square_wave():
    times = np.linspace(0, 1e-6, 10001)
    wave = np.where((times % 400e-9) < 180e-9, 3.0, 0.0)
    assert high_times(times, wave, 1.5, 10e-9) == pytest.approx([180e-9, 180e-9], abs=2e-10)


def test_slew_of_ramps_between_20_and_80_percent():
    times = np.linspace(0, 800e-9, 80001)
    phase = np.where(((times % 400e-9) > 200e-9) & ((times % 400e-9) < 390e-9), 3.0, 0.0)
    into = np.clip((times % 400e-9 - 210e-9) * 20e6, 0, 0.5)
    v1 = np.where(times < 400e-9, 1.5 - into, 1.0 + into)
    slopes = slew_rates(times, v1, phase, 1.5, 0)
    assert slopes[False] == pytest.approx([20e6], rel=1e-3)
    assert slopes[True] == pytest.approx([20e6], rel=1e-3)


def test_slew_refuses_a_small_step():
    times = np.linspace(0, 400e-9, 40001)
    phase = np.where((times > 200e-9) & (times < 390e-9), 3.0, 0.0)
    v1 = 1.5 - np.clip((times - 210e-9) * 20e6, 0, 0.1)
    with pytest.raises(BlockError, match="only"):
        slew_rates(times, v1, phase, 1.5, 0)


def test_bias_resistor_size_is_read():
    assert bias_resistor((CASES / "block_params_caps.spice").read_text()) == "w=0.5u l=80u"
