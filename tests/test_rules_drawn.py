import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

from tests.test_rules import run

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "cases" / "ls_up_well_gap_1u7.patch"
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def draw(folder, output):
    output.parent.mkdir(exist_ok=True)
    # the kit's PCell library writes fixed-name modules to TMPDIR, so each drawing gets its own
    with tempfile.TemporaryDirectory() as scratch:
        environment = dict(os.environ, TMPDIR=scratch, KLAYOUT_PATH=str(KLAYOUT_PATH))
        subprocess.run(["klayout", "-zz", "-r", str(folder / "layout" / "ls_up.py"), "-rd", f"output={output}"],
                       env=environment, check=True, capture_output=True)
    return output


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ls_up")
    shutil.copytree(ROOT / "layout", folder / "layout")
    as_built = draw(folder, folder / "ls_up.gds")
    subprocess.run(["patch", "-p1", "-s", "-d", str(folder), "-i", str(PATCH)], check=True)
    narrowed = draw(folder, folder / "narrowed" / "ls_up.gds")
    return as_built, narrowed


def test_shifter_wells_as_drawn_keep_nw_b1(drawn):
    status, figures = run(drawn[0])
    assert status == 0
    assert figures["ls_up.nwell_nets"] == 2
    assert figures["ls_up.nwell_space_min_um"] == pytest.approx(2.3)
    assert figures["ls_up.nw_b1_violations"] == 0


def test_shifter_wells_1u7_apart_break_nw_b1(drawn):
    status, figures = run(drawn[1])
    assert status == 1
    assert figures["ls_up.nwell_space_min_um"] == pytest.approx(1.7)
    assert figures["ls_up.nw_b1_violations"] >= 1
    assert figures["ls_up.wide_space_violations"] == 0
