#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METALS = {"metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0)}
TOPMETAL2 = (134, 0)


class Case:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left, bottom, right, top)
        self.box(METAL1, left + 0.1, bottom + 0.1, left + 0.3, top - 0.1)

    def well(self, left, bottom, right, top):
        # NWell with an N+ tap strip and its own Metal1 line along the bottom
        self.box(NWELL, left, bottom, right, top)
        self.box(ACTIV, left + 0.4, bottom + 0.4, right - 0.4, bottom + 1.0)
        self.box(CONT, left + 0.6, bottom + 0.62, left + 0.76, bottom + 0.78)
        self.box(METAL1, left + 0.5, bottom + 0.5, right - 0.5, bottom + 0.9)

    def device(self):
        # small N+ area beside its tie, so metal cases pass LU.b
        self.box(ACTIV, -10, -10, -9, -9)
        self.tie(-6, -10, -5, -9)

    def pair(self, layer, width, run, space, bottom=0.0, shift=0.0, other=None):
        # the second line is shifted up by shift and may have another width
        other = width if other is None else other
        self.box(layer, 0, bottom, width, bottom + run)
        self.box(layer, width + space, bottom + shift, width + space + other, bottom + shift + run)

    def write(self, folder):
        path = Path(folder) / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


def lub_case(name, reach):
    # tie strip along y, so the far edge of the N+ area is exactly reach away
    case = Case(name)
    case.tie(-1, -10, 0, 10)
    case.box(ACTIV, reach - 5, -1, reach, 1)
    return case


def diagonal_case(name, reach):
    # square tie in the third quadrant, N+ square whose far corner lies reach away along the diagonal
    case = Case(name)
    case.tie(-1, -1, 0, 0)
    corner = round(reach / 2 ** 0.5, 3)
    case.box(ACTIV, corner - 2, corner - 2, corner, corner)
    return case


# just inside and just outside each threshold: name, layer, width, run, space, shift, other width
THRESHOLD_CASES = [
    ("metal1_width_0u31", METAL1, 0.31, 2, 0.21, 0, None),
    ("metal1_width_0u29", METAL1, 0.29, 2, 0.21, 0, None),
    ("metal1_space_0u21", METAL1, 0.5, 2, 0.21, 0, None),
    ("metal1_space_0u23", METAL1, 0.5, 2, 0.23, 0, None),
    ("metal1_run_1u1", METAL1, 0.5, 3, 0.2, 1.9, None),
    ("metal1_run_0u9", METAL1, 0.5, 3, 0.2, 2.1, None),
    ("metal1_wide_beside_narrow", METAL1, 0.5, 2, 0.2, 0, 0.2),
    ("topmetal2_width_5u1", TOPMETAL2, 5.1, 60, 4.9, 0, None),
    ("topmetal2_width_4u9", TOPMETAL2, 4.9, 60, 4.9, 0, None),
    ("topmetal2_space_5u1", TOPMETAL2, 6, 60, 5.1, 0, None),
    ("topmetal2_run_51", TOPMETAL2, 6, 80, 4.9, 29, None),
    ("topmetal2_run_49", TOPMETAL2, 6, 80, 4.9, 31, None),
]
for _layer, _spec in [("metal1", METAL1), *METALS.items()]:
    THRESHOLD_CASES += [
        (f"{_layer}_very_wide_0u55", _spec, 10.2, 12, 0.55, 0, None),
        (f"{_layer}_very_wide_0u65", _spec, 10.2, 12, 0.65, 0, None),
        (f"{_layer}_width_9u9", _spec, 9.9, 12, 0.55, 0, None),
        (f"{_layer}_very_wide_run_10u1", _spec, 12, 20, 0.55, 9.9, None),
        (f"{_layer}_very_wide_run_9u9", _spec, 12, 20, 0.55, 10.1, None),
    ]
for _layer in METALS:
    THRESHOLD_CASES += [
        (f"{_layer}_width_0u40", METALS[_layer], 0.40, 2, 0.23, 0, None),
        (f"{_layer}_width_0u38", METALS[_layer], 0.38, 2, 0.23, 0, None),
        (f"{_layer}_space_0u25", METALS[_layer], 0.5, 2, 0.25, 0, None),
    ]


def draw_cases(folder):
    cases = []

    # P+ in NWell beside the N+ area is no substrate tie
    far = lub_case("lub_far", 25)
    far.box(NWELL, 27, -3, 33, 3)
    far.tie(28, -1, 32, 1)
    cases.append(far)

    # N+ in NWell is an NWell tie, outside LU.b
    near = lub_case("lub_near", 15)
    near.box(NWELL, 38, -3, 44, 3)
    near.box(ACTIV, 40, -1, 42, 1)
    cases.append(near)

    for name, layer, width, run, space in [
        ("metal1_close", METAL1, 0.5, 2, 0.2),
        ("metal1_apart", METAL1, 0.5, 2, 0.25),
        ("metal3_very_wide", METALS["metal3"], 12, 12, 0.5),
        ("topmetal2_close", TOPMETAL2, 6, 60, 4),
    ]:
        case = Case(name)
        case.device()
        case.pair(layer, width, run, space)
        cases.append(case)

    for name, layer, width, run, space, shift, other in THRESHOLD_CASES:
        case = Case(name)
        case.device()
        case.pair(layer, width, run, space, shift=shift, other=other)
        cases.append(case)

    cases += [diagonal_case("lub_diagonal_19u5", 19.5), diagonal_case("lub_diagonal_20u5", 20.5)]

    # L-shaped N+ area whose short leg lies beside the tie and whose arm reaches 24 um
    bent = Case("lub_bent")
    bent.tie(-1, -10, 0, 10)
    bent.box(ACTIV, 1, -1, 2, 10)
    bent.box(ACTIV, 1, 9, 24, 10)
    cases.append(bent)

    for name, layer in METALS.items():
        case = Case(f"{name}_close")
        case.device()
        case.pair(layer, 0.5, 2, 0.22)
        cases.append(case)

    # narrow lines, and wide lines with a run of only 0.8 um
    narrow = Case("metal1_not_wide")
    narrow.device()
    narrow.pair(METAL1, 0.2, 3, 0.2)
    narrow.pair(METAL1, 0.5, 0.8, 0.2, bottom=10)
    cases.append(narrow)

    # wide TopMetal2 lines inside an inductor are left out
    inductor = Case("topmetal2_in_inductor")
    inductor.device()
    inductor.pair(TOPMETAL2, 6, 60, 4)
    inductor.box(IND, -5, -5, 25, 65)
    cases.append(inductor)

    # N+ 25 um from the tie under nSD block or pwell block is no N+ in the substrate; a small N+ area 5 um
    # away remains
    for name, layer in [("lub_nsd_block", NSD_BLOCK), ("lub_pwell_block", PWELL_BLOCK)]:
        case = lub_case(name, 5)
        case.box(ACTIV, 20, 4, 25, 6)
        case.box(layer, 19, 3, 26, 7)
        cases.append(case)

    no_tie = Case("nplus_without_tie")
    no_tie.box(ACTIV, 0, 0, 2, 2)
    no_tie.box(METAL1, 0, 3, 2, 4)
    cases.append(no_tie)

    no_metal = Case("nplus_without_metal")
    no_metal.box(ACTIV, 0, 0, 2, 2)
    no_metal.box(ACTIV, 3, 0, 4, 2)
    no_metal.box(PSD, 3, 0, 4, 2)
    cases.append(no_metal)

    # NW.b1: two wells, each tapped on its own net, just under and just over 1.8 um apart
    for name, space in [("wells_1u79", 1.79), ("wells_1u81", 1.81)]:
        case = Case(name)
        case.device()
        case.well(0, 0, 6, 6)
        case.well(6 + space, 0, 12 + space, 6)
        cases.append(case)

    # wells 1 um apart whose taps share one Metal1 line are one net
    joined = Case("wells_one_net")
    joined.device()
    joined.well(0, 0, 6, 6)
    joined.well(7, 0, 13, 6)
    joined.box(METAL1, 0.5, 0.5, 12.5, 0.9)
    cases.append(joined)

    # a well without a tap is a net of its own
    floating = Case("well_untapped_1u0")
    floating.device()
    floating.well(0, 0, 6, 6)
    floating.box(NWELL, 7, 0, 13, 6)
    cases.append(floating)

    # wells 1 um apart on different taps whose P+ diffusions share a Metal1 line, as a pmos drain in each
    # well would; P+ joins no well to its net
    drains = Case("wells_joined_by_drains")
    drains.device()
    drains.well(0, 0, 6, 6)
    drains.well(7, 0, 13, 6)
    for left in (2, 9):
        drains.box(ACTIV, left, 3, left + 2, 5)
        drains.box(PSD, left - 0.2, 2.8, left + 2.2, 5.2)
        drains.box(CONT, left + 0.9, 3.9, left + 1.06, 4.06)
    drains.box(METAL1, 2.8, 3.8, 10.2, 4.2)
    cases.append(drains)

    metal_only = Case("metal_only")
    metal_only.pair(METAL1, 0.5, 2, 0.25)
    cases.append(metal_only)

    paths = {case.cell.name: case.write(folder) for case in cases}
    paths["no_cell"] = Path(folder) / "no_cell.gds"
    db.Layout().write(str(paths["no_cell"]))
    return paths


if __name__ == "__main__":
    for path in draw_cases(sys.argv[1]).values():
        print(path)
