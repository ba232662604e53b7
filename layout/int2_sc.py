import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from kit import Leaf

leaf = Leaf("int2_sc")
box = leaf.box

STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# cut, its size, pad below, pad above
CUTS = {"Metal1": ("Via1", 0.19, 0.4, 0.4), "Metal2": ("Via2", 0.19, 0.4, 0.4),
        "Metal3": ("Via3", 0.19, 0.4, 0.4), "Metal4": ("Via4", 0.19, 0.4, 0.4),
        "Metal5": ("TopVia1", 0.42, 0.62, 1.64), "TopMetal1": ("TopVia2", 0.9, 1.9, 2.0)}


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def vias(x, y, lower, upper):
    for index in range(STACK.index(lower), STACK.index(upper)):
        metal = STACK[index]
        cut, size, below, above = CUTS[metal]
        square(metal, x, y, below)
        square(cut, x, y, size)
        square(STACK[index + 1], x, y, above)


# capacitor array
# One row of seven 0.25 pF units, Ci2 Ci2 Cs2 Cr2 Cs2 Ci2 Ci2, so every capacitor has its centroid on the
# centre column. A ring of dummy units, shorted and tied to VSS, gives every active unit the same neighbours.
UNIT = 12.91  # 0.25 pF at 1.5 fF/um2, on the 5 nm grid
PITCH_X = 16.0
PITCH_Y = 19.0  # room in the gaps above and below the active row for the plate stubs and joiners
ARRAY_Y = 26.0  # room for the plate-net tracks above the switches
COLUMNS, ROWS = 9, 3
ACTIVE = ["ci2", "ci2", "cs2", "cr2", "cs2", "ci2", "ci2"]
TOP = {"ci2": "x2", "cs2": "top2", "cr2": "top2"}
BOTTOM = {"ci2": "v2", "cs2": "bots", "cr2": "botr"}


def origin(row, column):
    return column * PITCH_X, ARRAY_Y + row * PITCH_Y


def plates(row, column):
    if row != 1 or column in (0, COLUMNS - 1):
        return "dummy", "dummy"
    kind = ACTIVE[column - 1]
    return TOP[kind], BOTTOM[kind]


for row in range(ROWS):
    for column in range(COLUMNS):
        leaf.place("cmim", *origin(row, column), w="12.91u", l="12.91u")

# plate bridges between neighbours of one net, top and bottom at different offsets so they never overlap
for row in range(ROWS):
    for column in range(COLUMNS):
        top, bottom = plates(row, column)
        x, y = origin(row, column)
        if column + 1 < COLUMNS:
            right_top, right_bottom = plates(row, column + 1)
            if right_top == top:
                box("TopMetal1", x + UNIT - 1.0, y + 3.0, x + PITCH_X + 1.0, y + 5.0)
            if right_bottom == bottom:
                box("Metal5", x + UNIT + 0.5, y + 8.0, x + PITCH_X, y + 10.0)
        if row + 1 < ROWS and plates(row + 1, column) == (top, bottom):
            box("TopMetal1", x + 3.0, y + UNIT - 1.0, x + 5.0, y + PITCH_Y + 1.0)
            box("Metal5", x + 8.0, y + UNIT + 0.5, x + 10.0, y + PITCH_Y)

# joiners in the gap north of the active row
# x2 joins its two halves on TopMetal2 nearest the units; bots and v2 on Metal4 above it.
# Bottom-plate stubs sit 3 to 5 um into a unit, top-plate stubs 8 to 10 um.
_, active_y = origin(1, 0)
north = active_y + UNIT


def bottom_stub_north(column, lane):
    x, _ = origin(1, column)
    box("Metal5", x + 3.0, north - 1.0, x + 5.0, lane + 0.5)
    square("Via4", x + 4.0, lane, 0.19)
    return x + 4.0


for net, columns, lane in (("bots", (3, 5), north + 3.3), ("v2", (2, 6), north + 4.3)):
    left, right = (bottom_stub_north(column, lane) for column in columns)
    box("Metal4", left - 0.2, lane - 0.2, right + 0.2, lane + 0.2)

joiner = north + 1.7
for column in (2, 6):
    x, _ = origin(1, column)
    box("TopMetal1", x + 8.0, north - 1.0, x + 10.0, joiner + 1.0)
    square("TopVia2", x + 9.0, joiner, 0.9)
box("TopMetal2", origin(1, 2)[0] + 8.0, joiner - 1.0, origin(1, 6)[0] + 10.0, joiner + 1.0)

# stubs into the gap south of the active row, where the trunks from the switches arrive
# Bottom plates go down to Metal3, which crosses under the lower dummy row; top plates go up to TopMetal2,
# which crosses over it.
trunks = {}
for net, column in (("bots", 3), ("botr", 4), ("v2", 7)):
    x, _ = origin(1, column)
    trunk = x + 4.0
    box("Metal5", x + 3.0, active_y - 4.4, x + 5.0, active_y + 1.0)
    square("Via4", trunk, active_y - 3.9, 0.19)
    box("Metal4", trunk - 0.2, active_y - 4.1, trunk + 0.2, active_y - 3.1)
    square("Via3", trunk, active_y - 3.3, 0.19)
    trunks[net] = trunk
for net, column in (("top2", 4), ("x2", 6)):
    x, _ = origin(1, column)
    trunk = x + 9.0
    box("TopMetal1", x + 8.0, active_y - 2.7, x + 10.0, active_y + 1.0)
    square("TopVia2", trunk, active_y - 1.7, 0.9)
    trunks[net] = trunk

# dummy ring shorted at its lower left unit and taken to VSS
box("Metal5", 2.0, ARRAY_Y - 5.0, 6.0, ARRAY_Y)
box("TopMetal1", 2.0, ARRAY_Y - 5.0, 6.0, ARRAY_Y + 1.0)
square("TopVia1", 4.0, ARRAY_Y - 3.8, 0.42)
vias(4.0, ARRAY_Y - 2.0, "Metal3", "Metal5")
box("Metal3", 3.8, 8.3, 4.2, ARRAY_Y - 2.0)
vias(4.0, 8.5, "Metal1", "Metal3")

# switches
# Each transmission gate is an nmos with its pmos to the right in a well of its own. Gates are contacted
# below, so every phase line stays south of the row and the plate nets leave north.
SWITCHES = [
    # nmos w, pmos w (sized in the schematic), outer net, inner net, nmos gate, pmos gate
    ("1u", "2u", "v1", "bots", "p1d", "p1db"),
    ("1u", "2u", "vcm", "bots", "p2d", "p2db"),
    ("1u", "2u", "vcm", "botr", "p1d", "p1db"),
    ("1u", "2u", "vrefp", "botr", "selp", "selpb"),
    ("1u", "2u", "vrefn", "botr", "seln", "selnb"),
    ("2u", "4u", "vcm", "top2", "p1", "p1b"),
    ("2u", "4u", "x2", "top2", "p2", "p2b"),
    ("1u", "2u", "v2", "x2", "rst", "rstb"),
]
PHASES = ["p1d", "p1db", "p2d", "p2db", "selp", "selpb", "seln", "selnb", "p1", "p1b", "p2", "p2b", "rst", "rstb"]
ROW_X = 40.0
SWITCH_PITCH = 7.6
PMOS_OFFSET = 2.63
WEST = ROW_X - 4.0


def track_y(phase):
    return -2.0 - 0.6 * PHASES.index(phase)


def gate(x, phase):
    box("GatPoly", x + 0.34, -0.52, x + 0.79, -0.18)
    box("Cont", x + 0.485, -0.45, x + 0.645, -0.29)
    y = track_y(phase)
    box("Metal1", x + 0.435, y - 0.145, x + 0.695, -0.24)
    square("Via1", x + 0.565, y, 0.19)
    box("Metal2", WEST, y - 0.15, x + 0.765, y + 0.15)


exits = {}
vcm_straps = []
for index, (wn, wp, outer, inner, ngate, pgate) in enumerate(SWITCHES):
    xn = ROW_X + index * SWITCH_PITCH
    xp = xn + PMOS_OFFSET
    leaf.place("nmosHV", xn, 0.0, w=wn, l="0.45u", ng=1)
    leaf.place("pmosHV", xp, 0.0, w=wp, l="0.45u", ng=1)
    gate(xn, ngate)
    gate(xp, pgate)

    # well with its tie
    box("NWell", xp - 0.62, -0.62, xp + 1.75, 6.62)
    leaf.place("ntap1", xp + 0.065, 5.0, w="1u", l="1u")

    # inner net on Metal1 across the gap, outer net on Metal2 over it
    box("Metal1", xn + 0.9, 0.0, xn + 1.06, 2.0)
    box("Metal1", xp + 0.07, 0.0, xp + 0.23, 2.0)
    box("Metal1", xn + 0.9, 1.6, xp + 0.23, 2.0)
    box("Metal1", xn + 0.07, 0.0, xn + 0.23, 2.95)
    box("Metal1", xp + 0.9, 0.0, xp + 1.06, 2.95)
    for x in (xn + 0.15, xp + 0.98):
        square("Metal1", x, 2.75, 0.4)
        square("Via1", x, 2.75, 0.19)
    box("Metal2", xn - 0.05, 2.55, xp + 1.18, 2.95)
    vias(xn + 1.88, 1.8, "Metal1", "Metal3")
    exits.setdefault(inner, []).append(xn + 1.88)
    if outer in ("x2", "v2"):
        vias(xp + 0.98, 2.75, "Metal2", "Metal3")
        exits.setdefault(outer, []).append(xp + 0.98)
    elif outer == "vcm":
        box("Metal2", xn + 0.2, 2.55, xn + 0.6, 3.7)
        vcm_straps.append(xn + 0.4)
    else:
        leaf.pin("Metal2", outer, xn + 0.4, 2.6, xp + 0.7, 2.9)

# vcm joins its three switches on Metal2 north of the straps
box("Metal2", min(vcm_straps) - 0.2, 3.3, max(vcm_straps) + 0.2, 3.7)
leaf.pin("Metal2", "vcm", min(vcm_straps) - 0.2, 3.3, min(vcm_straps) + 0.8, 3.7)

row_east = ROW_X + (len(SWITCHES) - 1) * SWITCH_PITCH + PMOS_OFFSET + 1.75
box("ThickGateOx", ROW_X - 1.0, -1.0, row_east + 1.0, 7.0)
for phase in PHASES:
    y = track_y(phase)
    leaf.pin("Metal2", phase, WEST, y - 0.15, WEST + 1.0, y + 0.15)

# supply rails, taps inside the wells and a row of substrate ties north of the switches
box("Metal1", ROW_X - 1.0, 5.1, row_east + 1.0, 5.9)
leaf.pin("Metal1", "VDDA", ROW_X - 1.0, 5.1, ROW_X, 5.9)
x = ROW_X - 1.0
while x < row_east:
    leaf.place("ptap1", x, 8.0, w="1u", l="1u")
    x += 4.0
box("Metal1", 3.0, 8.1, row_east + 1.0, 8.9)
leaf.pin("Metal1", "VSS", 6.0, 8.1, 7.0, 8.9)

# plate nets
# Each net climbs on Metal3 to its own Metal4 track and runs along it to its trunk. The exits and the
# trunks come in the same order from west to east, and v2 lies below x2 where their tracks overlap,
# so no riser or trunk crosses another net's track.
TRACKS = {"v2": 10.5, "x2": 12.5, "top2": 14.5, "botr": 16.5, "bots": 18.5}
for net, y in TRACKS.items():
    for x in exits[net]:
        box("Metal3", x - 0.2, 1.8, x + 0.2, y + 0.2)
        square("Via3", x, y, 0.19)
    trunk = trunks[net]
    box("Metal4", min(exits[net] + [trunk]) - 0.2, y - 0.25, max(exits[net] + [trunk]) + 0.2, y + 0.25)
    square("Via3", trunk, y, 0.19)
    if net in ("top2", "x2"):
        box("Metal3", trunk - 0.2, y - 0.2, trunk + 0.2, 23.0)
        vias(trunk, 23.0, "Metal3", "TopMetal2")
        box("TopMetal2", trunk - 1.0, 22.0, trunk + 1.0, active_y - 0.7)
    else:
        box("Metal3", trunk - 0.2, y - 0.2, trunk + 0.2, active_y - 3.1)
leaf.pin("TopMetal2", "x2", trunks["x2"] - 1.0, 30.0, trunks["x2"] + 1.0, 32.0)
leaf.pin("Metal3", "v2", trunks["v2"] - 0.2, 20.0, trunks["v2"] + 0.2, 21.0)

leaf.layout.write(output)
