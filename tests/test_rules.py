import os
import subprocess
import sys
from pathlib import Path

import pytest

from tests.cases.rule_cases import METALS, draw_cases

# RULES_SCRIPT points the tests at a changed copy (tests/rule_mutants.py)
SCRIPT = Path(os.environ.get("RULES_SCRIPT", Path(__file__).resolve().parents[1] / "scripts" / "rules.py"))

# each case just inside or just outside one threshold, with the class it must break (None: it passes)
THRESHOLDS = [
    ("metal1_width_0u31", "metal1_wide"),
    ("metal1_width_0u29", None),
    ("metal1_space_0u21", "metal1_wide"),
    ("metal1_space_0u23", None),
    ("metal1_run_1u1", "metal1_wide"),
    ("metal1_run_0u9", None),
    ("metal1_wide_beside_narrow", "metal1_wide"),
    ("metal3_very_wide_0u55", "metal3_very_wide"),
    ("metal3_very_wide_0u65", None),
    ("metal3_width_9u9", None),
    ("metal3_very_wide_run_10u1", "metal3_very_wide"),
    ("metal3_very_wide_run_9u9", None),
    ("topmetal2_width_5u1", "topmetal2_wide"),
    ("topmetal2_width_4u9", None),
    ("topmetal2_space_5u1", None),
    ("topmetal2_run_51", "topmetal2_wide"),
    ("topmetal2_run_49", None),
]
for _layer in METALS:
    THRESHOLDS += [(f"{_layer}_width_0u40", f"{_layer}_wide"), (f"{_layer}_width_0u38", None),
                   (f"{_layer}_space_0u25", None)]


def run(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                            capture_output=True, text=True, check=False)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return draw_cases(tmp_path_factory.mktemp("rule_cases"))


def test_nplus_25um_from_tie_fails(cases):
    status, figures = run(cases["lub_far"])
    assert status == 1
    assert figures["lub_far.lub_max_um"] == pytest.approx(25.0, abs=0.01)


def test_nplus_15um_from_tie_passes(cases):
    status, figures = run(cases["lub_near"])
    assert status == 0
    assert figures["lub_near.lub_max_um"] == pytest.approx(15.0, abs=0.01)
    assert figures["lub_near.wide_space_violations"] == 0


def test_wide_metal1_at_0u2_fails(cases):
    status, figures = run(cases["metal1_close"])
    assert status == 1
    assert figures["metal1_close.metal1_wide_space_min_um"] == pytest.approx(0.2)
    assert figures["metal1_close.metal1_wide_violations"] == 1
    assert figures["metal1_close.wide_space_violations"] == 1


def test_wide_metal1_at_0u25_passes(cases):
    status, figures = run(cases["metal1_apart"])
    assert status == 0
    assert figures["metal1_apart.metal1_wide_space_min_um"] == pytest.approx(0.25)
    assert figures["metal1_apart.wide_space_violations"] == 0


@pytest.mark.parametrize("layer", list(METALS))
def test_wide_upper_metal_at_0u22_fails(cases, layer):
    name = f"{layer}_close"
    status, figures = run(cases[name])
    assert status == 1
    assert figures[f"{name}.{layer}_wide_space_min_um"] == pytest.approx(0.22)
    assert figures[f"{name}.{layer}_wide_violations"] == 1
    assert figures[f"{name}.wide_space_violations"] == 1


def test_12um_metal3_at_0u5_fails(cases):
    status, figures = run(cases["metal3_very_wide"])
    assert status == 1
    assert figures["metal3_very_wide.metal3_very_wide_space_min_um"] == pytest.approx(0.5)
    assert figures["metal3_very_wide.metal3_very_wide_violations"] == 1
    assert figures["metal3_very_wide.metal3_wide_violations"] == 0


def test_wide_topmetal2_at_4um_fails(cases):
    status, figures = run(cases["topmetal2_close"])
    assert status == 1
    assert figures["topmetal2_close.topmetal2_wide_space_min_um"] == pytest.approx(4.0)
    assert figures["topmetal2_close.topmetal2_wide_violations"] == 1


@pytest.mark.parametrize("name, broken", THRESHOLDS)
def test_threshold(cases, name, broken):
    status, figures = run(cases[name])
    if broken is None:
        assert status == 0
        assert figures[f"{name}.wide_space_violations"] == 0
    else:
        assert status == 1
        assert figures[f"{name}.{broken}_violations"] == 1
        assert figures[f"{name}.wide_space_violations"] == 1


def test_nplus_19u5_from_tie_on_a_diagonal_passes(cases):
    status, figures = run(cases["lub_diagonal_19u5"])
    assert status == 0
    assert figures["lub_diagonal_19u5.lub_max_um"] == pytest.approx(19.5, abs=0.02)


def test_nplus_20u5_from_tie_on_a_diagonal_fails(cases):
    status, figures = run(cases["lub_diagonal_20u5"])
    assert status == 1
    assert figures["lub_diagonal_20u5.lub_max_um"] == pytest.approx(20.5, abs=0.02)


def test_far_arm_of_an_nplus_area_beside_its_tie_fails(cases):
    status, figures = run(cases["lub_bent"])
    assert status == 1
    assert figures["lub_bent.lub_max_um"] == pytest.approx(24.0, abs=0.02)


def test_narrow_or_short_lines_do_not_count(cases):
    status, figures = run(cases["metal1_not_wide"])
    assert status == 0
    assert "metal1_not_wide.metal1_wide_space_min_um" not in figures
    assert figures["metal1_not_wide.metal1_wide_violations"] == 0


def test_every_layout_is_reported(cases):
    status, figures = run(cases["lub_near"], cases["metal1_close"])
    assert status == 1
    assert "lub_near.lub_max_um" in figures
    assert "metal1_close.lub_max_um" in figures


def test_missing_file_fails(tmp_path):
    status, figures = run(tmp_path / "ota1.gds")
    assert status == 2
    assert figures == {}


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "ota1.gds"
    path.write_bytes(b"not a stream\n")
    assert run(path)[0] == 2


def test_layout_without_cell_fails(cases):
    assert run(cases["no_cell"]) == (2, {})


def test_layout_without_nplus_fails(cases):
    assert run(cases["metal_only"]) == (2, {})
