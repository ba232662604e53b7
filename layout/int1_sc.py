import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from kit import Leaf  # noqa: E402

leaf = Leaf("int1_sc")
box, label, place = leaf.box, leaf.pin, leaf.place

STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# cut, its size, pad below, pad above
CUTS = {"Metal1": ("Via1", 0.19, 0.4, 0.4), "Metal2": ("Via2", 0.19, 0.4, 0.4),
        "Metal3": ("Via3", 0.19, 0.4, 0.4), "Metal4": ("Via4", 0.19, 0.4, 0.4),
        "Metal5": ("TopVia1", 0.42, 0.62, 1.64), "TopMetal1": ("TopVia2", 0.9, 1.9, 2.0)}


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def vias(x, y, lower, upper):
    # one cut per level, each level's pad large enough for its minimum area and width
    first, last = STACK.index(lower), STACK.index(upper)
    for index in range(first, last):
        metal = STACK[index]
        cut, size, below, above = CUTS[metal]
        square(metal, x, y, below)
        square(cut, x, y, size)
        square(STACK[index + 1], x, y, above)


# capacitor array
# Ten 0.5 pF units (2 x 5) inside a ring of dummy units that are shorted and tied to VSS,
# so every active unit sees the same neighbourhood. Cs1 is the centre column.
UNIT = 18.26  # 0.5 pF at 1.5 fF/um2, on the 5 nm grid
PITCH = 22.0  # 1.64 um of TopMetal1 space plus a 2 um stub between units
ARRAY_Y = 24.0  # room for the plate-net tracks above the switches
COLUMNS, ROWS = 7, 4


def origin(row, column):
    return column * PITCH, ARRAY_Y + row * PITCH


def net_of(row, column):
    if row in (0, ROWS - 1) or column in (0, COLUMNS - 1):
        return "dummy"
    return "cs1" if column == 3 else "ci1"


for row in range(ROWS):
    for column in range(COLUMNS):
        x, y = origin(row, column)
        place("cmim", x, y, w="18.26u", l="18.26u")

# plate bridges
# Top-plate and bottom-plate bridges sit at different offsets so that they never overlap,
# which would add plate-to-plate capacitance outside the units.
for row in range(ROWS):
    for column in range(COLUMNS):
        net = net_of(row, column)
        x, y = origin(row, column)
        if column + 1 < COLUMNS and net_of(row, column + 1) == net:
            box("TopMetal1", x + 17.0, y + 4.0, x + PITCH + 1.0, y + 6.0)
            box("Metal5", x + 18.0, y + 12.0, x + PITCH, y + 14.0)
        if row + 1 < ROWS and net_of(row + 1, column) == net:
            box("TopMetal1", x + 4.0, y + 17.0, x + 6.0, y + PITCH + 1.0)
            box("Metal5", x + 12.0, y + 18.0, x + 14.0, y + PITCH)

# ci1 halves joined across the cs1 column: top plates on TopMetal2, bottom plates on Metal4
gap_y = ARRAY_Y + PITCH + UNIT + (PITCH - UNIT) / 2
left_x, _ = origin(1, 2)
right_x, _ = origin(1, 4)
for x in (left_x + 5.0, right_x + 5.0):
    square("TopVia2", x, gap_y, 0.9)
box("TopMetal2", left_x + 4.0, gap_y - 1.0, right_x + 6.0, gap_y + 1.0)
for x in (left_x + 13.0, right_x + 13.0):
    square("Metal4", x, gap_y, 0.4)
    square("Via4", x, gap_y, 0.19)
box("Metal4", left_x + 12.8, gap_y - 0.2, right_x + 13.2, gap_y + 0.2)

# stubs from the first active row into the gap above the lower dummy row
stub_low = ARRAY_Y + UNIT
cs1_x, _ = origin(1, 3)
ci1_x, _ = origin(1, 4)
for x in (cs1_x, ci1_x):
    box("TopMetal1", x + 2.0, stub_low + 1.64, x + 5.0, ARRAY_Y + PITCH + 1.0)
    square("TopVia2", x + 3.5, stub_low + 2.95, 0.9)
    box("Metal5", x + 12.0, stub_low + 1.2, x + 14.0, ARRAY_Y + PITCH)
    square("Via4", x + 13.0, stub_low + 1.7, 0.19)
    box("Metal4", x + 12.8, stub_low + 1.5, x + 13.2, stub_low + 2.3)
    square("Via3", x + 13.0, stub_low + 2.1, 0.19)

# dummy ring shorted at its lower left unit and taken to VSS
box("Metal5", 2.0, ARRAY_Y - 5.0, 6.0, ARRAY_Y)
box("TopMetal1", 2.0, ARRAY_Y - 5.0, 6.0, ARRAY_Y + 1.0)
square("TopVia1", 4.0, ARRAY_Y - 3.8, 0.42)
vias(4.0, ARRAY_Y - 2.0, "Metal3", "Metal5")
box("Metal3", 3.8, 8.3, 4.2, ARRAY_Y - 2.0)
vias(4.0, 8.5, "Metal1", "Metal3")

# switches
# Each transmission gate is an nmos with its pmos to the right in a well of its own. Gates are
# contacted below, so every phase line stays south of the row and the plate nets leave north.
SWITCHES = [
    # nmos w, pmos w (sized in the schematic), outer net, inner net, nmos gate, pmos gate
    ("2u", "4u", "vin", "bot1", "p1d", "p1db"),
    ("2u", "4u", "vrefp", "bot1", "selp", "selpb"),
    ("2u", "4u", "vrefn", "bot1", "seln", "selnb"),
    ("2u", "4u", "vcm", "top1", "p1", "p1b"),
    ("2u", "4u", "x1", "top1", "p2", "p2b"),
    ("1u", "2u", "v1", "x1", "rst", "rstb"),
]
PHASES = ["p1d", "p1db", "selp", "selpb", "seln", "selnb", "p1", "p1b", "p2", "p2b", "rst", "rstb"]
ROW_X = 22.0
SWITCH_PITCH = 7.6
PMOS_OFFSET = 2.63
WEST = 18.0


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
for index, (wn, wp, outer, inner, ngate, pgate) in enumerate(SWITCHES):
    xn = ROW_X + index * SWITCH_PITCH
    xp = xn + PMOS_OFFSET
    place("nmosHV", xn, 0.0, w=wn, l="0.45u", ng="1")
    place("pmosHV", xp, 0.0, w=wp, l="0.45u", ng="1")
    gate(xn, ngate)
    gate(xp, pgate)

    # well with its tie
    box("NWell", xp - 0.62, -0.62, xp + 1.75, 6.62)
    place("ntap1", xp + 0.065, 5.0, w="1u", l="1u")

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
    if outer in ("x1", "v1"):
        vias(xp + 0.98, 2.75, "Metal2", "Metal3")
        exits.setdefault(outer, []).append(xp + 0.98)
    else:
        label("Metal2", outer, xn + 0.4, 2.6, xp + 0.7, 2.9)

row_east = ROW_X + 5 * SWITCH_PITCH + PMOS_OFFSET + 1.75
box("ThickGateOx", ROW_X - 1.0, -1.0, row_east + 1.0, 7.0)
for phase in PHASES:
    y = track_y(phase)
    label("Metal2", phase, WEST, y - 0.15, WEST + 1.0, y + 0.15)

# supply rails, taps inside the wells and a row of substrate ties north of the switches
box("Metal1", ROW_X - 1.0, 5.1, row_east + 1.0, 5.9)
label("Metal1", "VDDA", ROW_X - 1.0, 5.1, ROW_X, 5.9)
x = ROW_X - 1.0
while x < row_east:
    place("ptap1", x, 8.0, w="1u", l="1u")
    x += 4.0
box("Metal1", 3.0, 8.1, row_east + 1.0, 8.9)
label("Metal1", "VSS", 6.0, 8.1, 7.0, 8.9)

# plate nets
# Each net climbs on Metal3 to its own Metal4 track, ordered so that no trunk crosses another
# net's track on its way north. x1 and top1 cross the lower dummy row on TopMetal2, over the
# grounded dummy plates, and bot1 and v1 cross it on Metal3 under them.
TRACKS = {"v1": 11.0, "x1": 13.0, "bot1": 15.0, "top1": 17.0}
TRUNKS = {"top1": cs1_x + 3.5, "bot1": cs1_x + 13.0, "x1": ci1_x + 3.5, "v1": ci1_x + 13.0}
for net, y in TRACKS.items():
    for x in exits[net]:
        box("Metal3", x - 0.2, 1.8, x + 0.2, y + 0.2)
        square("Via3", x, y, 0.19)
    trunk = TRUNKS[net]
    box("Metal4", min(exits[net]) - 0.2, y - 0.25, trunk + 0.2, y + 0.25)
    square("Via3", trunk, y, 0.19)
    if net in ("top1", "x1"):
        box("Metal3", trunk - 0.2, y - 0.2, trunk + 0.2, 21.0)
        vias(trunk, 21.0, "Metal3", "TopMetal2")
        box("TopMetal2", trunk - 1.5, 20.0, trunk + 1.5, stub_low + 3.95)
    else:
        box("Metal3", trunk - 0.2, y - 0.2, trunk + 0.2, stub_low + 2.3)
label("TopMetal2", "x1", TRUNKS["x1"] - 1.0, 28.0, TRUNKS["x1"] + 1.0, 30.0)
label("Metal3", "v1", TRUNKS["v1"] - 0.2, 19.0, TRUNKS["v1"] + 0.2, 20.0)

leaf.layout.write(output)
