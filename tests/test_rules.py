import subprocess
import sys
from pathlib import Path

import pytest

from tests.cases.rule_cases import METALS, draw_cases

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "rules.py"

# each case just inside or just outside one threshold, with the class it must break (None: it passes)
THRESHOLDS = [
    ("metal1_width_0u31", "metal1_wide"),
    ("metal1_width_0u29", None),
    ("metal1_space_0u21", "metal1_wide"),
    ("metal1_space_0u23", None),
    ("metal1_run_1u1", "metal1_wide"),
    ("metal1_run_0u9", None),
    ("metal1_wide_beside_narrow", "metal1_wide"),
    ("topmetal2_width_5u1", "topmetal2_wide"),
    ("topmetal2_width_4u9", None),
    ("topmetal2_space_5u1", None),
    ("topmetal2_run_51", "topmetal2_wide"),
    ("topmetal2_run_49", None),
]
for _layer in ["metal1", *METALS]:
    THRESHOLDS += [(f"{_layer}_very_wide_0u55", f"{_layer}_very_wide"), (f"{_layer}_very_wide_0u65", None),
                   (f"{_layer}_width_9u9", None), (f"{_layer}_very_wide_run_10u1", f"{_layer}_very_wide"),
                   (f"{_layer}_very_wide_run_9u9", None)]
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


def test_nplus_without_a_tie_fails(cases):
    assert run(cases["nplus_without_tie"]) == (2, {})


def test_layout_without_metal_fails(cases):
    assert run(cases["nplus_without_metal"]) == (2, {})


def test_wide_topmetal2_inside_an_inductor_passes(cases):
    status, figures = run(cases["topmetal2_in_inductor"])
    assert status == 0
    assert figures["topmetal2_in_inductor.topmetal2_wide_violations"] == 0


@pytest.mark.parametrize("name", ["lub_nsd_block", "lub_pwell_block"])
def test_blocked_nplus_is_left_out_of_latch_up(cases, name):
    status, figures = run(cases[name])
    assert status == 0
    assert figures[f"{name}.lub_max_um"] == pytest.approx(5.0, abs=0.01)


def test_wells_on_two_nets_1u79_apart_fail(cases):
    status, figures = run(cases["wells_1u79"])
    assert status == 1
    assert figures["wells_1u79.nwell_space_min_um"] == pytest.approx(1.79)
    assert figures["wells_1u79.nwell_nets"] == 2
    assert figures["wells_1u79.nwell_untapped"] == 0
    assert figures["wells_1u79.nw_b1_violations"] == 1
    assert figures["wells_1u79.wide_space_violations"] == 0


def test_wells_on_two_nets_1u81_apart_pass(cases):
    status, figures = run(cases["wells_1u81"])
    assert status == 0
    assert figures["wells_1u81.nwell_space_min_um"] == pytest.approx(1.81)
    assert figures["wells_1u81.nw_b1_violations"] == 0


def test_wells_of_one_net_1um_apart_pass(cases):
    status, figures = run(cases["wells_one_net"])
    assert status == 0
    assert figures["wells_one_net.nwell_nets"] == 1
    assert "wells_one_net.nwell_space_min_um" not in figures
    assert figures["wells_one_net.nw_b1_violations"] == 0


def test_untapped_well_1um_from_a_tapped_one_fails(cases):
    status, figures = run(cases["well_untapped_1u0"])
    assert status == 1
    assert figures["well_untapped_1u0.nwell_nets"] == 2
    assert figures["well_untapped_1u0.nwell_untapped"] == 1
    assert figures["well_untapped_1u0.nw_b1_violations"] == 1


def test_pmos_diffusion_joins_no_wells(cases):
    status, figures = run(cases["wells_joined_by_drains"])
    assert status == 1
    assert figures["wells_joined_by_drains.nwell_nets"] == 2
    assert figures["wells_joined_by_drains.nwell_space_min_um"] == pytest.approx(1.0)
    assert figures["wells_joined_by_drains.nw_b1_violations"] == 1
