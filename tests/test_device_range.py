import os
import subprocess
import sys
from pathlib import Path

import pytest

from scripts.device_range import RangeError, kit_ranges, mos_cards, outside, valid_ranges

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "device_range.spice"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="module")
def ranges():
    return kit_ranges(PDK_ROOT)


def test_kit_header_gives_the_ranges(ranges):
    assert ranges[("hv", "nmos", "l")] == (0.45, 10.0)
    assert ranges[("hv", "pmos", "l")] == (0.40, 10.0)
    assert ranges[("hv", "nmos", "w")] == (0.30, 10.0) == ranges[("hv", "pmos", "w")]
    assert ranges[("lv", "nmos", "l")] == (0.13, 10.0) == ranges[("lv", "pmos", "l")]
    assert ranges[("lv", "pmos", "w")] == (0.15, 10.0)


def test_every_card_of_the_cells_and_levels_above_is_inside(ranges):
    netlists = sorted((ROOT / "cells").glob("*.spice")) + sorted((ROOT / "top").glob("*.spice"))
    cards = [card for path in netlists for card in mos_cards(path)]
    assert len(cards) > 100
    assert outside(netlists, ranges) == []


def test_just_outside_cases_are_flagged_and_just_inside_are_not(ranges):
    flagged = {line.split(": ")[1].split()[0] for line in outside([CASE], ranges)}
    names = {card[0] for card in mos_cards(CASE)}
    assert {name for name in names if name.endswith("_out")} == flagged
    assert len(names) == 17


def test_finger_width_is_the_width_over_ng():
    cards = {card[0]: card for card in mos_cards(CASE)}
    assert cards["Mfingers_in"][4] == pytest.approx(10.0)
    assert cards["Mlvwide_out"][3:] == pytest.approx((0.13, 10.1))
    assert cards["X1_out"][4] == pytest.approx(20.0)


@pytest.mark.parametrize("header", ["* Model: PSP 103.6\n* L = (0.45 - 10)um nmos\n",
                                    "* Valid range for model:                L = (0.13 - 10)um\n*\n"])
def test_header_without_a_whole_range_fails(tmp_path, header):
    path = tmp_path / "parm.lib"
    path.write_text(header)
    with pytest.raises(RangeError):
        valid_ranges(path)


def test_card_without_a_length_fails(tmp_path):
    path = tmp_path / "leaf.spice"
    path.write_text("M1 a b c c sg13_hv_nmos w=1u\n")
    with pytest.raises(RangeError):
        list(mos_cards(path))


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "device_range.py"), *map(str, args)],
                          capture_output=True, text=True, check=False)


def test_command_counts_and_fails_on_the_cases():
    result = run(CASE, "--pdk-root", PDK_ROOT)
    assert result.returncode == 1
    assert "device_range_violations = 9" in result.stdout


def test_command_without_the_kit_fails(tmp_path):
    result = run(CASE, "--pdk-root", tmp_path / "nokit")
    assert result.returncode == 2
    assert "device_range_violations" not in result.stdout


def test_command_on_a_missing_netlist_fails(tmp_path):
    assert run(tmp_path / "none.spice", "--pdk-root", PDK_ROOT).returncode == 2
