import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from kit import Leaf

leaf = Leaf("bias")
box = leaf.box

METAL = ["Metal1", "Metal2", "Metal3", "Metal4"]
VIA = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3"}

BUS = 0.38
TRACK = 0.3


def hwire(name, x0, x1, y, width=BUS):
    box(name, x0, y - width / 2, x1, y + width / 2)


def vwire(name, x, y0, y1, width=TRACK):
    box(name, x - width / 2, y0, x + width / 2, y1)


def via(lower, x, y):
    box(VIA[lower], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    upper = METAL[METAL.index(lower) + 1]
    for name in (lower, upper):
        box(name, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def stack(x, y, lower, upper):
    # intermediate pads stretched to meet the minimum metal area
    for name in METAL[METAL.index(lower):METAL.index(upper)]:
        via(name, x, y)
    for name in METAL[METAL.index(lower) + 1:METAL.index(upper)]:
        box(name, x - 0.145, y - 0.26, x + 0.145, y + 0.26)


def pin(metal, text, x, y):
    leaf.pin(metal, text, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


class Mos:
    def __init__(self, pcell, x, y, finger, length, fingers=1):
        self.stripes, self.lefts = leaf.mos(pcell, x, y, finger * fingers, length, fingers)
        self.x, self.y, self.length, self.fingers = x, y, length, fingers
        self.top = y + finger

    def centre(self, index=0):
        return self.lefts[index] + self.length / 2

    def contacts(self, side):
        """Poly bar over every gate with a contact on each; returns its centre line."""
        left, right = self.lefts[0], self.lefts[-1] + self.length
        low = self.top + 0.18 if side == "top" else self.y - 0.5
        box("GatPoly", left, low, right, low + 0.32)
        middle = low + 0.16
        for index in range(self.fingers):
            x = self.centre(index)
            box("Cont", x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
        return middle

    def bar(self, side):
        """Contacted poly bar under a Metal1 bar."""
        middle = self.contacts(side)
        box("Metal1", self.lefts[0], middle - 0.13, self.lefts[-1] + self.length, middle + 0.13)
        return middle

    def pads(self, side):
        """Contacted poly bar with a via pad on each gate's centre, so straps may cross the bar."""
        middle = self.contacts(side)
        for index in range(self.fingers):
            x = self.centre(index)
            via("Metal1", x, middle)
            # widened to the minimum areas of Metal1 and Metal2
            for name in ("Metal1", "Metal2"):
                box(name, x - 0.26, middle - 0.145, x + 0.26, middle + 0.145)
        return middle

    def strap(self, index, y, to_bus=True):
        """A stripe runs on Metal1 out of the device to height y, with a via onto a Metal2 bus there."""
        x = self.stripes[index]
        end = self.y if y < self.y else self.top
        vwire("Metal1", x, min(y, end), max(y, end), 0.16)
        if to_bus:
            via("Metal1", x, y)

    def tie(self, side, y, to_bus=True):
        """A dummy: gate and both stripes shorted on Metal1 and strapped to the supply at y."""
        bar = self.bar(side)
        box("Metal1", self.stripes[0] - 0.08, min(self.y, bar - 0.13), self.stripes[-1] + 0.08,
            max(self.top, bar + 0.13))
        self.strap(0, y, to_bus)


def tap_ring(pcell, x0, y0, x1, y1, width):
    leaf.place(pcell, x0, y0, w=f"{x1 - x0:.4g}u", l=f"{width:.4g}u")
    leaf.place(pcell, x0, y1 - width, w=f"{x1 - x0:.4g}u", l=f"{width:.4g}u")
    for x in (x0, x1 - width):
        leaf.place(pcell, x, y0 + width, w=f"{width:.4g}u", l=f"{y1 - y0 - 2 * width:.4g}u")
    # cover all of the n-tap's own Metal1, which ends 0.08 um from its sides, so that no notch is left
    inset = 0.08 if pcell == "ntap1" else 0.1
    box("Metal1", x0 + inset, y0 + inset, x1 - inset, y0 + width - inset)
    box("Metal1", x0 + inset, y1 - width + inset, x1 - inset, y1 - inset)
    box("Metal1", x0 + inset, y0 + inset, x0 + width - inset, y1 - inset)
    box("Metal1", x1 - width + inset, y0 + inset, x1 - inset, y1 - inset)


# floorplan
UNIT_W, UNIT_L = 5.0, 4.0  # the 2.5 uA unit of M1, M2, M5, M6 and M10
PITCH = 5.2
X_ROWS = 4.8
X_END = 61.6
PTAP, NTAP = 0.8, 1.0
ROW_A, ROW_B = 4.2, 16.0
NMOS_TOP = 23.2
PMOS_BOTTOM = NMOS_TOP + 1.6
PMOS_TOP = PMOS_BOTTOM + 14.6


def column(index):
    return X_ROWS + index * PITCH


# buses between the rows; row A straps up to the lower four, row B down to the upper four
VSS_A, RS, N1, P = 9.8, 10.6, 11.4, 12.2
IB1, IB2, S, VSS_B = 13.0, 13.8, 14.6, 15.4

# tracks on Metal3: four in the west channel, two beside the resistor
TRACK_PDA, TRACK_PDAB, TRACK_S, TRACK_P = 1.5, 2.3, 3.1, 3.9
TRACK_IB1, TRACK_IB2 = column(8) + 5.4, column(8) + 6.2
X_RES, Y_RES = column(8) + 7.6, 3.0

# substrate ring (VSS), well ring (VDDA), thick oxide over both
tap_ring("ptap1", 0.0, 0.0, X_END, NMOS_TOP, PTAP)
tap_ring("ntap1", 0.0, PMOS_BOTTOM, X_END, PMOS_TOP, NTAP)
box("NWell", -0.8, PMOS_BOTTOM - 0.8, X_END + 0.8, PMOS_TOP + 0.8)
box("ThickGateOx", -1.1, -0.4, X_END + 1.1, PMOS_TOP + 1.1)
leaf.pin("Metal1", "VSS", 0.1, 0.1, 0.7, 0.7)
leaf.pin("Metal1", "VDDA", 0.2, PMOS_BOTTOM + 0.2, 0.8, PMOS_BOTTOM + 0.8)

# row A: D B B A B B D, M1 (A) between the four units of M2 (B)
row_a = {}
for position, kind in enumerate("DBBABBD"):
    unit = Mos("nmosHV", column(position + 1), ROW_A, UNIT_W, UNIT_L)  # dummies match the units
    if kind == "D":
        unit.tie("bottom", VSS_A)
        continue
    row_a[position] = unit
    if kind == "A":
        unit.strap(0, VSS_A)
        unit.strap(1, N1)
    else:
        unit.strap(0, RS)
        unit.strap(1, P)
    gate_a = unit.bar("bottom")
hwire("Metal1", row_a[1].lefts[0], row_a[5].lefts[0] + UNIT_L, gate_a, 0.26)

# row B: D A A B C B A A D, M5 (A), M6 (B) and M10 (C) from the same unit
row_b = {}
drains = {"A": IB1, "B": IB2, "C": S}
for position, kind in enumerate("DAABCBAAD"):
    unit = Mos("nmosHV", column(position), ROW_B, UNIT_W, UNIT_L)
    if kind == "D":
        unit.tie("top", VSS_B)
        continue
    row_b[position] = unit
    unit.strap(0, VSS_B)
    unit.strap(1, drains[kind])
    gate_b = unit.bar("top")
hwire("Metal1", row_b[1].lefts[0], row_b[7].lefts[0] + UNIT_L, gate_b, 0.26)

# n1: M1's drain onto both gate bars on one track over the centre unit, then up to M3
TRACK_N1 = row_a[3].centre()
stack(TRACK_N1, gate_a, "Metal1", "Metal3")
stack(TRACK_N1, gate_b, "Metal1", "Metal3")
via("Metal2", TRACK_N1, N1)
N1_TOP = PMOS_BOTTOM + 1.8
vwire("Metal3", TRACK_N1, gate_a, N1_TOP)
via("Metal2", TRACK_N1, N1_TOP)

# start-up injector M7 and its power-down switch M8, west of row A
X_SLOT = column(0)
m8 = Mos("nmosHV", X_SLOT + 3.0, ROW_A + 0.8, 0.45, 1.0)  # M8, x to VSS
pad_m8 = m8.pads("top")
m7 = Mos("nmosHV", X_SLOT, ROW_A + 2.8, 0.45, 4.0)  # M7, p to x
pad_m7 = m7.pads("bottom")
vwire("Metal1", m7.stripes[1], m8.y, m7.top, 0.16)
m8.strap(0, VSS_A)
m7.strap(0, P)
hwire("Metal2", TRACK_PDAB - 0.15, m8.centre() + 0.145, pad_m8, 0.29)
via("Metal2", TRACK_PDAB, pad_m8)
hwire("Metal2", TRACK_S - 0.15, m7.centre() + 0.145, pad_m7, 0.29)
via("Metal2", TRACK_S, pad_m7)

# clamps M13 (n1) and M11 (s) share their source, east of row A
clamp = Mos("nmosHV", column(8), ROW_A + 0.8, 0.45, 1.0, 2)  # M13 and M11, minimum clamps
pad_clamp = clamp.pads("bottom")
clamp.strap(0, N1)
clamp.strap(1, VSS_A)
clamp.strap(2, S)
PDA_LINE = 2.4
for index in range(2):
    vwire("Metal2", clamp.centre(index), PDA_LINE, pad_clamp, 0.29)
hwire("Metal2", TRACK_PDA - 0.15, clamp.centre(1) + 0.145, PDA_LINE)
via("Metal2", TRACK_PDA, PDA_LINE)

# resistor, folded by its PCell into six stripes; both ends come out at the bottom
# The PCell's l is one stripe, and the schematic gives the same l and b, since the kit's model adds 0.727 um a
# bend: six stripes of 12.725 um simulate as 80 um.
leaf.place("rppd", X_RES, Y_RES, w="0.5u", l="12.725u", b="5")
res_left, res_right, res_end = X_RES + 0.25, X_RES + 3.65, Y_RES - 0.29
via("Metal1", res_left, res_end)
vwire("Metal2", res_left, res_end, RS, 0.29)
vwire("Metal1", res_right, 0.4, res_end, 0.3)

# bus lengths and ends
hwire("Metal2", 0.25, clamp.stripes[1] + 0.15, VSS_A)
via("Metal1", 0.4, VSS_A)
hwire("Metal2", row_a[1].stripes[0] - 0.15, res_left + 0.145, RS)
hwire("Metal2", TRACK_N1 - 0.15, clamp.stripes[0] + 0.15, N1)
hwire("Metal2", TRACK_P - 0.15, row_a[5].stripes[1] + 0.15, P)
via("Metal2", TRACK_P, P)
hwire("Metal2", row_b[1].stripes[1] - 0.15, TRACK_IB1 + 0.15, IB1)
via("Metal2", TRACK_IB1, IB1)
hwire("Metal2", row_b[3].stripes[1] - 0.15, TRACK_IB2 + 0.15, IB2)
via("Metal2", TRACK_IB2, IB2)
hwire("Metal2", TRACK_S - 0.15, clamp.stripes[2] + 0.15, S)
via("Metal2", TRACK_S, S)
hwire("Metal2", 0.25, X_END - 0.25, VSS_B)
via("Metal1", 0.4, VSS_B)
via("Metal1", X_END - 0.4, VSS_B)

# pmos mirror M3 (A) and M4 (B), D A B B A D, sources on the ring
X_MIRROR = 29.0
MIRROR_ROW = PMOS_BOTTOM + 3.4
P_TOP = PMOS_BOTTOM + 2.6
mirror = {}
for position, kind in enumerate("DABBAD"):
    unit = Mos("pmosHV", X_MIRROR + position * PITCH, MIRROR_ROW, 2.0, 4.0)  # half of M3 or M4
    if kind == "D":
        unit.tie("top", PMOS_BOTTOM + 0.5, to_bus=False)
        continue
    mirror[position] = unit
    unit.strap(0, PMOS_BOTTOM + 0.5, to_bus=False)
    unit.strap(1, N1_TOP if kind == "A" else P_TOP)
    gate_mirror = unit.bar("top")
hwire("Metal1", mirror[1].lefts[0], mirror[4].lefts[0] + UNIT_L, gate_mirror, 0.26)
box("pSD", X_MIRROR - 0.18, MIRROR_ROW - 0.4, X_MIRROR + 5 * PITCH + 4.86, MIRROR_ROW + 2.4)
hwire("Metal2", TRACK_N1 - 0.15, mirror[4].stripes[1] + 0.15, N1_TOP)
hwire("Metal2", TRACK_P - 0.15, mirror[3].stripes[1] + 0.15, P_TOP)
via("Metal2", TRACK_P, P_TOP)
vwire("Metal3", TRACK_P, P, P_TOP)
via("Metal1", mirror[2].centre(), gate_mirror)
vwire("Metal2", mirror[2].centre(), P_TOP, gate_mirror, 0.29)

# clamp M12 on p, west of the mirror
m12 = Mos("pmosHV", X_MIRROR - 2.6, MIRROR_ROW + 0.4, 0.45, 1.0)  # M12, minimum clamp
pad_m12 = m12.pads("top")
m12.strap(0, PMOS_TOP - 0.5, to_bus=False)
m12.strap(1, P_TOP)

# weak pull-up M9a to M9j, ten 10 um devices in two columns of five, joined end to end row by row
# The chain runs through both devices of a row before it climbs, so that it ends in the top right one, the
# switch on pda, whose gate is fed from below and clear of the right column's VSS gate track.
X_PULL = (3.2, 14.6)
PULL_PITCH = 2.0
rows = [[Mos("pmosHV", x, MIRROR_ROW + 0.4 + index * PULL_PITCH, 0.45, 10.0) for x in X_PULL] for index in range(5)]
left = [row[0] for row in rows]
right = [row[1] for row in rows]
pads_left = [device.pads("top") for device in left]
pads_right = [device.pads("top") for device in right[:4]]
pad_switch = right[4].pads("bottom")
for row in rows:
    box("Metal1", row[0].stripes[1] - 0.08, row[0].y, row[1].stripes[0] + 0.08, row[0].top)
for index in range(4):
    column, side = (right, 1) if index % 2 == 0 else (left, 0)
    vwire("Metal1", column[index].stripes[side], column[index].y, column[index + 1].top, 0.16)
right[4].strap(1, PMOS_TOP - 0.5, to_bus=False)
for column, pads in ((left, pads_left), (right, pads_right)):
    x_gates = column[0].centre()
    for pad in pads:
        stack(x_gates, pad, "Metal2", "Metal3")
    vwire("Metal3", x_gates, NMOS_TOP - 0.4, pads[-1])
    stack(x_gates, NMOS_TOP - 0.4, "Metal1", "Metal3")
via("Metal1", left[0].stripes[0], left[0].y + 0.225)
hwire("Metal2", TRACK_S - 0.15, left[0].stripes[0] + 0.145, left[0].y + 0.225, 0.29)
via("Metal2", TRACK_S, left[0].y + 0.225)
vwire("Metal3", TRACK_S, pad_m7, left[0].y + 0.225)
hwire("Metal2", TRACK_PDA - 0.15, right[4].centre() + 0.145, pad_switch, 0.29)
via("Metal2", TRACK_PDA, pad_switch)

# pda and pdab tracks from the south edge; pdab reaches M12 over the top on Metal4
vwire("Metal3", TRACK_PDA, 0.2, pad_switch)
pin("Metal3", "pda", TRACK_PDA, 0.5)
PDAB_LINE = PMOS_TOP + 1.2
vwire("Metal3", TRACK_PDAB, 0.2, PDAB_LINE)
pin("Metal3", "pdab", TRACK_PDAB, 0.5)
stack(TRACK_PDAB, PDAB_LINE, "Metal3", "Metal4")
hwire("Metal4", TRACK_PDAB - 0.15, m12.centre() + 0.15, PDAB_LINE)
stack(m12.centre(), PDAB_LINE, "Metal3", "Metal4")
stack(m12.centre(), pad_m12, "Metal2", "Metal3")
vwire("Metal3", m12.centre(), pad_m12, PDAB_LINE)

# outputs
for track, bus, name in ((TRACK_IB1, IB1, "ib1"), (TRACK_IB2, IB2, "ib2")):
    vwire("Metal3", track, 0.2, bus)
    pin("Metal3", name, track, 0.5)

leaf.layout.write(output)
