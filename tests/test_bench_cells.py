from pathlib import Path

import pytest

from scripts.bench_cells import convert, render

ROOT = Path(__file__).resolve().parent.parent


def test_kit_mos_becomes_subcircuit_call():
    text = "M1 d g s b sg13_hv_nmos w=2u l=0.45u ; switch\nm2 d g s b sg13_lv_pmos w=1u l=0.13u"
    assert convert(text).splitlines() == [
        "XM1 d g s b sg13_hv_nmos w=2u l=0.45u ; switch",
        "Xm2 d g s b sg13_lv_pmos w=1u l=0.13u",
    ]


def test_other_cards_are_kept():
    text = "X1 a b cap_cmim w=2u l=2u\nMbad d g s sg13_hv_nmos w=1u\nR1 a b 100\n* M1 in a comment"
    assert convert(text) == text


@pytest.mark.parametrize("name, cells", [("int1_charge_cells", ["ls_up_clk", "clkgen", "int2_sc"]),
                                         ("int2_charge_cells", ["ls_up_clk", "clkgen", "int1_sc"]),
                                         ("clkgen_alone_cells", ["ls_up_clk", "int1_sc", "int2_sc", "comp"]),
                                         ("ota1_alone_cells", ["bias"])])
def test_committed_bench_cells_are_current(name, cells):
    committed = (ROOT / "benches" / f"{name}.spice").read_text()
    assert committed == render(cells, ROOT)


def test_missing_cell_fails():
    with pytest.raises(FileNotFoundError):
        render(["nocell"], ROOT)
