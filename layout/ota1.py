import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from kit import Leaf

CELL = globals().get("cell", "ota1")

# ota2 is ota1 at half the widths, currents and Cc, with the same lengths. Both have the same finger widths, all
# within the model's 10 um, and ota2 has half the fingers.
SCALE = {"ota1": 1.0, "ota2": 0.5}[CELL]
UNIT = {"ota1": 2, "ota2": 1}[CELL]  # fingers of an input-pair or mirror unit
CC_WIDTH = 44.72 * SCALE  # 1.5 pF and 0.75 pF, one or two squares of 22.36 um
CC_HEIGHT = 22.36
RZ_WIDTH = 2.0 * SCALE  # 800 ohm and 1.6 kohm

leaf = Leaf(CELL)
box = leaf.box

METAL = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIA = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

BUS = 0.38
TRACK = 0.3


def hwire(name, x0, x1, y, width=BUS):
    box(name, x0, y - width / 2, x1, y + width / 2)


def vwire(name, x, y0, y1, width=TRACK):
    box(name, x - width / 2, y0, x + width / 2, y1)


def via(lower, x, y):
    # 0.19 um cut, 0.05 um of metal all round
    box(VIA[lower], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    upper = METAL[METAL.index(lower) + 1]
    for name in (lower, upper):
        box(name, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def stack(x, y, lower, upper):
    # intermediate pads stretched to meet the minimum metal area
    levels = METAL[METAL.index(lower):METAL.index(upper)]
    for name in levels:
        via(name, x, y)
    for name in METAL[METAL.index(lower) + 1:METAL.index(upper)]:
        box(name, x - 0.145, y - 0.26, x + 0.145, y + 0.26)


def pin(metal, text, x, y):
    leaf.pin(metal, text, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


class Mos:
    """A kit nmosHV or pmosHV, with its stripes, gates and the wiring that reaches them."""

    def __init__(self, pcell, x, y, finger, length, fingers=1):
        self.stripes, lefts = leaf.mos(pcell, x, y, finger * fingers, length, fingers)
        self.lefts = lefts
        self.x, self.y, self.length, self.fingers = x, y, length, fingers
        self.top = y + finger

    def stripe(self, index):
        return self.stripes[index]

    def gate(self, index):
        return self.lefts[index], self.lefts[index] + self.length

    def gates(self, side):
        """Poly bar with a contact on every finger, under a Metal1 bar; returns the bar's centre line."""
        left, right = self.gate(0)[0], self.gate(self.fingers - 1)[1]
        low = self.top + 0.18 if side == "top" else self.y - 0.5
        box("GatPoly", left, low, right, low + 0.32)
        middle = low + 0.16
        for index in range(self.fingers):
            centre = sum(self.gate(index)) / 2
            box("Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
        box("Metal1", left, middle - 0.13, right, middle + 0.13)
        return middle

    def strap(self, indices, y, to_bus=True):
        """Stripes run on Metal1 out of the device to height y, and drop a via onto a Metal2 bus there."""
        for index in indices:
            x = self.stripe(index)
            end = self.y if y < self.y else self.top
            vwire("Metal1", x, min(y, end), max(y, end), 0.16)
            if to_bus:
                via("Metal1", x, y)

    def evens(self):
        return list(range(0, self.fingers + 1, 2))

    def odds(self):
        return list(range(1, self.fingers + 1, 2))


def tie_inset(pcell):
    # cover all of the n-tap's own Metal1, which ends 0.08 um from its sides, so that no notch is left
    return 0.08 if pcell == "ntap1" else 0.1


def tap_ring(pcell, x0, y0, x1, y1, width):
    """Substrate or well ties as kit tap cells, with a closed Metal1 ring over them."""
    leaf.place(pcell, x0, y0, w=f"{x1 - x0:.4g}u", l=f"{width:.4g}u")
    leaf.place(pcell, x0, y1 - width, w=f"{x1 - x0:.4g}u", l=f"{width:.4g}u")
    for x in (x0, x1 - width):
        leaf.place(pcell, x, y0 + width, w=f"{width:.4g}u", l=f"{y1 - y0 - 2 * width:.4g}u")
    inset = tie_inset(pcell)
    box("Metal1", x0 + inset, y0 + inset, x1 - inset, y0 + width - inset)
    box("Metal1", x0 + inset, y1 - width + inset, x1 - inset, y1 - inset)
    box("Metal1", x0 + inset, y0 + inset, x0 + width - inset, y1 - inset)
    box("Metal1", x1 - width + inset, y0 + inset, x1 - inset, y1 - inset)


def tap_column(pcell, x, y0, y1, width):
    leaf.place(pcell, x, y0, w=f"{width:.4g}u", l=f"{y1 - y0:.4g}u")
    inset = tie_inset(pcell)
    box("Metal1", x + inset, y0 - 0.5, x + width - inset, y1 + 0.5)


def dummy(device, tie_x, gate_y):
    """A dummy unit shorted to its tie column, gate included."""
    left, right = device.stripe(0) - 0.08, device.stripe(device.fingers) + 0.08
    low, high = min(device.y, gate_y - 0.13), max(device.top, gate_y + 0.13)
    box("Metal1", min(tie_x, left), low, max(tie_x, right), high)


# finger widths, the same in both; ota1 has twice the fingers
PAIR_FINGER = 6.25  # M1 and M2 in four units each
M5_FINGER = 6.0
M7_FINGER = 8.0
MIRROR_FINGER = 7.5  # M3 and M4 in two units each
BIAS_FINGER = 7.0  # Mpb two thirds of the fingers, Mpm one third
M6_FINGER = 10.0
MNB_WIDTH = 4.0 * SCALE
CLAMP_WIDTH = 2.0 * SCALE

# floorplan, left column as wide as the bias mirror, right one as wide as M7
X_LEFT = 0.0
X_PAIR = 4.76 + 3 * UNIT * 2.38
PAIR_PITCH = 0.82 + UNIT * 1.38
X_RIGHT = X_PAIR + 5 * PAIR_PITCH + 0.3 + UNIT * 1.38 + 4.92
X_END = X_RIGHT + 8 * UNIT * 2.38 + 2.96
PTAP, NTAP = 0.8, 1.0

ROW_LOW = 4.2
LOW_TOP = ROW_LOW + PAIR_FINGER
ROW_HIGH = LOW_TOP + 5.2
HIGH_TOP = ROW_HIGH + PAIR_FINGER
NMOS_TOP = HIGH_TOP + 3.8
PMOS_BOTTOM = NMOS_TOP + 1.6
PMOS_ROW = PMOS_BOTTOM + 3.4
CLAMP_Y = PMOS_ROW + BIAS_FINGER + 2.4
IB_TOP_BUS = CLAMP_Y + CLAMP_WIDTH + 1.6
PMOS_TOP = max(PMOS_ROW + M6_FINGER, IB_TOP_BUS) + 3.0

# substrate ring and columns (VSS)
X_TIE_LEFT, X_TIE_RIGHT = X_PAIR - 1.4, X_RIGHT - 1.6
tap_ring("ptap1", X_LEFT, 0.0, X_END, NMOS_TOP, PTAP)
tap_column("ptap1", X_TIE_LEFT, PTAP, NMOS_TOP - PTAP, PTAP)
tap_column("ptap1", X_TIE_RIGHT, PTAP, NMOS_TOP - PTAP, PTAP)

# well ring and columns (VDDA)
tap_ring("ntap1", X_LEFT, PMOS_BOTTOM, X_END, PMOS_TOP, NTAP)
tap_column("ntap1", X_PAIR - 1.6, PMOS_BOTTOM + NTAP, PMOS_TOP - NTAP, NTAP)
tap_column("ntap1", X_RIGHT - 1.8, PMOS_BOTTOM + NTAP, PMOS_TOP - NTAP, NTAP)
box("NWell", X_LEFT - 0.8, PMOS_BOTTOM - 0.8, X_END + 0.8, PMOS_TOP + 0.8)

# thick gate oxide over both device regions
box("ThickGateOx", X_LEFT - 1.1, -0.4, X_END + 1.1, PMOS_TOP + 1.1)

# input pair, rows of D A B B A D over D B A A B D; A is M1 (inn, mir), B is M2 (inp, o1)
pair_order = {ROW_LOW: "DBAABD", ROW_HIGH: "DABBAD"}
gate_bus = {ROW_LOW: {"inp": 2.45, "inn": 3.15}, ROW_HIGH: {"inp": HIGH_TOP + 1.2, "inn": HIGH_TOP + 2.0}}
drain_bus = {
    ROW_LOW: {"tail": LOW_TOP + 0.6, "mir": LOW_TOP + 1.4, "o1": LOW_TOP + 2.2},
    ROW_HIGH: {"o1": LOW_TOP + 3.0, "mir": LOW_TOP + 3.8, "tail": LOW_TOP + 4.6},
}
TRACK_INN, TRACK_TAIL, TRACK_MIR = X_PAIR - 2.9, X_PAIR - 2.2, X_PAIR - 0.7
pair_right = X_PAIR + 5 * PAIR_PITCH + 0.3 + UNIT * 1.38
TRACK_O1, TRACK_INP = pair_right + 0.7, pair_right + 1.4

for row, order in pair_order.items():
    side = "top" if row == ROW_HIGH else "bottom"
    for position, kind in enumerate(order):
        unit = Mos("nmosHV", X_PAIR + position * PAIR_PITCH, row, PAIR_FINGER, 1.0, UNIT)  # dummies match the units
        bar = unit.gates(side)
        centre = sum(unit.gate(0)) / 2
        if kind == "D":
            tie = X_TIE_LEFT + 0.4 if position == 0 else X_TIE_RIGHT + 0.4
            if position == 0:
                dummy(unit, tie, bar)
            else:
                box("Metal1", unit.stripe(0) - 0.08, min(unit.y, bar - 0.13), tie, max(unit.top, bar + 0.13))
            continue
        net = "inn" if kind == "A" else "inp"
        y = gate_bus[row][net]
        vwire("Metal1", centre, min(y, bar), max(y, bar), 0.26)
        via("Metal1", centre, y)
        unit.strap(unit.evens(), drain_bus[row]["tail"])
        unit.strap(unit.odds(), drain_bus[row]["mir" if kind == "A" else "o1"])

for row in (ROW_LOW, ROW_HIGH):
    hwire("Metal2", TRACK_INN - 0.15, TRACK_INP + 0.15, gate_bus[row]["inn"])
    hwire("Metal2", TRACK_INN - 0.15, TRACK_INP + 0.15, gate_bus[row]["inp"])
    via("Metal2", TRACK_INN, gate_bus[row]["inn"])
    via("Metal2", TRACK_INP, gate_bus[row]["inp"])
    hwire("Metal2", TRACK_TAIL - 0.15, pair_right - 0.2, drain_bus[row]["tail"])
    via("Metal2", TRACK_TAIL, drain_bus[row]["tail"])
    hwire("Metal2", TRACK_MIR - 0.15, pair_right - 0.2, drain_bus[row]["mir"])
    via("Metal2", TRACK_MIR, drain_bus[row]["mir"])
    hwire("Metal2", X_PAIR, TRACK_O1 + 0.15, drain_bus[row]["o1"])
    via("Metal2", TRACK_O1, drain_bus[row]["o1"])
vwire("Metal3", TRACK_INN, 0.0, gate_bus[ROW_HIGH]["inn"])
vwire("Metal3", TRACK_INP, 0.0, gate_bus[ROW_HIGH]["inp"])
vwire("Metal3", TRACK_TAIL, drain_bus[ROW_LOW]["tail"], drain_bus[ROW_HIGH]["tail"])
pin("Metal3", "inn", TRACK_INN, 0.3)
pin("Metal3", "inp", TRACK_INP, 0.3)

# nb shield
# nb stays apart from the input buses and tracks: a VSS line on Metal2 lies between the nb bus and the lower
# inp bus, and a VSS track on Metal3 between the nb track and the inn track.
NB_BUS, SHIELD_BUS = 1.05, 1.75
TRACK_NB, TRACK_SHIELD = X_PAIR - 4.5, X_PAIR - 3.7
hwire("Metal2", TRACK_SHIELD - 0.15, X_TIE_RIGHT + 0.55, SHIELD_BUS)
via("Metal1", X_TIE_LEFT + 0.4, SHIELD_BUS)
via("Metal1", X_TIE_RIGHT + 0.4, SHIELD_BUS)
via("Metal2", TRACK_SHIELD, SHIELD_BUS)
vwire("Metal3", TRACK_SHIELD, SHIELD_BUS, gate_bus[ROW_HIGH]["inn"] + 1.0)

# tail source and the nb reference, left of the pair
VSS_LEFT_BUS, NB_LEFT_BUS = LOW_TOP + 1.4, LOW_TOP + 2.2
TRACK_PDA = 1.3
m5 = Mos("nmosHV", 2.0, ROW_LOW, M5_FINGER, 2.0, 2 * UNIT)
bar = m5.gates("bottom")
vwire("Metal1", (m5.gate(0)[0] + m5.gate(1)[1]) / 2, NB_BUS, bar, 0.26)
via("Metal1", (m5.gate(0)[0] + m5.gate(1)[1]) / 2, NB_BUS)
m5.strap(m5.odds(), drain_bus[ROW_LOW]["tail"])
m5.strap(m5.evens(), VSS_LEFT_BUS)
hwire("Metal2", m5.stripe(1) - 0.15, TRACK_TAIL + 0.15, drain_bus[ROW_LOW]["tail"])

REFERENCE_Y = LOW_TOP + 2.8
mnb = Mos("nmosHV", 2.0, REFERENCE_Y, MNB_WIDTH, 2.0)  # Mnb, reference diode
bar = mnb.gates("top")
mnb.strap([0], VSS_LEFT_BUS)
mnb.strap([1], NB_LEFT_BUS)
via("Metal1", sum(mnb.gate(0)) / 2, bar)
hwire("Metal2", sum(mnb.gate(0)) / 2 - 0.15, TRACK_NB + 0.15, bar)
via("Metal2", TRACK_NB, bar)

mpdnb = Mos("nmosHV", 5.3, REFERENCE_Y, CLAMP_WIDTH, 0.45)  # Mpdnb, minimum-length clamp
bar = mpdnb.gates("top")
mpdnb.strap([0], VSS_LEFT_BUS)
mpdnb.strap([1], NB_LEFT_BUS)
via("Metal1", sum(mpdnb.gate(0)) / 2, bar)
hwire("Metal2", TRACK_PDA - 0.15, sum(mpdnb.gate(0)) / 2 + 0.15, bar)
via("Metal2", TRACK_PDA, bar)
vwire("Metal3", TRACK_PDA, 0.2, bar)
pin("Metal3", "pda", TRACK_PDA, 0.5)

hwire("Metal2", X_LEFT + 0.4, TRACK_SHIELD + 0.15, VSS_LEFT_BUS)
via("Metal1", X_LEFT + 0.4, VSS_LEFT_BUS)
via("Metal2", TRACK_SHIELD, VSS_LEFT_BUS)
hwire("Metal2", mnb.stripe(1) - 0.15, TRACK_NB + 0.15, NB_LEFT_BUS)
via("Metal2", TRACK_NB, NB_LEFT_BUS)
via("Metal2", TRACK_NB, NB_BUS)

# second-stage sink, right of the pair
OUT_LOW_BUS, VSS_RIGHT_BUS = ROW_LOW + M7_FINGER + 0.6, ROW_LOW + M7_FINGER + 1.4
TRACK_OUT = X_END - 0.4
m7 = Mos("nmosHV", X_RIGHT, ROW_LOW, M7_FINGER, 2.0, 8 * UNIT)
bar = m7.gates("bottom")
for index in range(1, m7.fingers, 2):
    x = sum(m7.gate(index)) / 2
    vwire("Metal1", x, NB_BUS, bar, 0.26)
    via("Metal1", x, NB_BUS)
hwire("Metal2", m5.stripe(1) - 0.3, sum(m7.gate(m7.fingers - 1)) / 2 + 0.15, NB_BUS)
m7.strap(m7.odds(), OUT_LOW_BUS)
m7.strap(m7.evens(), VSS_RIGHT_BUS)
hwire("Metal2", m7.stripe(1) - 0.15, TRACK_OUT + 0.15, OUT_LOW_BUS)
via("Metal2", TRACK_OUT, OUT_LOW_BUS)
hwire("Metal2", X_RIGHT - 1.2, TRACK_OUT + 0.15, VSS_RIGHT_BUS)
via("Metal1", X_RIGHT - 1.2, VSS_RIGHT_BUS)
via("Metal1", TRACK_OUT, VSS_RIGHT_BUS)
leaf.pin("Metal1", "VSS", X_LEFT + 0.1, 0.1, X_LEFT + 0.7, 0.7)

# pmos mirror over the pair, D M3 M4 M4 M3 D
MIR_BUS, O1_BUS = PMOS_BOTTOM + 1.8, PMOS_BOTTOM + 2.6
for position, kind in enumerate("DABBAD"):
    unit = Mos("pmosHV", X_PAIR + position * PAIR_PITCH, PMOS_ROW, MIRROR_FINGER, 1.0, UNIT)
    bar = unit.gates("top")
    if kind == "D":
        tie = X_PAIR - 1.6 + 0.5 if position == 0 else X_RIGHT - 1.8 + 0.5
        box("Metal1", min(tie, unit.stripe(0) - 0.08), min(unit.y, bar - 0.13),
            max(tie, unit.stripe(unit.fingers) + 0.08), max(unit.top, bar + 0.13))
        continue
    unit.strap(unit.evens(), PMOS_BOTTOM + 0.5, to_bus=False)
    unit.strap(unit.odds(), MIR_BUS if kind == "A" else O1_BUS)
    centre = sum(unit.gate(0)) / 2
    via("Metal1", centre, bar)
MIRROR_GATE_BUS = bar
box("pSD", X_PAIR - 0.18, PMOS_ROW - 0.4, pair_right + 0.18, PMOS_ROW + MIRROR_FINGER + 0.4)
hwire("Metal2", TRACK_MIR - 0.15, X_PAIR + 4 * PAIR_PITCH + 0.99, MIRROR_GATE_BUS)
via("Metal2", TRACK_MIR, MIRROR_GATE_BUS)
hwire("Metal2", TRACK_MIR - 0.15, X_PAIR + 4 * PAIR_PITCH + 1.68, MIR_BUS)
via("Metal2", TRACK_MIR, MIR_BUS)
vwire("Metal3", TRACK_MIR, drain_bus[ROW_LOW]["mir"], MIRROR_GATE_BUS)
hwire("Metal2", X_PAIR + PAIR_PITCH + 1.3, TRACK_O1 + 0.15, O1_BUS)
via("Metal2", TRACK_O1, O1_BUS)

# bias mirror: the last third of the fingers is Mpm (nb), the rest Mpb (ib)
IB_BUS, NB_TOP_BUS = PMOS_BOTTOM + 1.8, PMOS_BOTTOM + 2.6
TRACK_IB = 1.3
bias = Mos("pmosHV", 2.0, PMOS_ROW, BIAS_FINGER, 2.0, 3 * UNIT)  # Mpb and Mpm share gate and source
bar = bias.gates("top")
ib_stripes, nb_stripe = bias.odds()[:-1], bias.odds()[-1]
bias.strap(bias.evens(), PMOS_BOTTOM + 0.5, to_bus=False)
bias.strap(ib_stripes, IB_BUS)
bias.strap([nb_stripe], NB_TOP_BUS)
via("Metal1", bias.stripe(0) + 0.5, bar)
hwire("Metal2", TRACK_IB - 0.15, bias.stripe(0) + 0.65, bar)
via("Metal2", TRACK_IB, bar)
vwire("Metal3", TRACK_IB, IB_BUS, bar)
via("Metal2", TRACK_IB, IB_BUS)
pin("Metal3", "ib", TRACK_IB, IB_BUS + 1.0)
vwire("Metal3", TRACK_NB, NB_BUS, NB_TOP_BUS)
x_nb = bias.stripe(nb_stripe)
hwire("Metal2", min(TRACK_NB, x_nb) - 0.15, max(TRACK_NB, x_nb) + 0.15, NB_TOP_BUS)
via("Metal2", TRACK_NB, NB_TOP_BUS)

mpdib = Mos("pmosHV", 2.0, CLAMP_Y, CLAMP_WIDTH, 0.45)  # Mpdib, minimum-length clamp
bar_pdib = mpdib.gates("bottom")
mpdib.strap([0], PMOS_TOP - 0.5, to_bus=False)
mpdib.strap([1], IB_TOP_BUS)
hwire("Metal2", TRACK_IB - 0.15, mpdib.stripe(1) + 0.15, IB_TOP_BUS)
via("Metal2", TRACK_IB, IB_TOP_BUS)
vwire("Metal3", TRACK_IB, bar, IB_TOP_BUS)
hwire("Metal1", mpdib.gate(0)[0], mpdib.gate(0)[1] + 3.0, bar_pdib, 0.26)

hwire("Metal2", TRACK_IB - 0.15, bias.stripe(ib_stripes[-1]) + 0.15, IB_BUS)
leaf.pin("Metal1", "VDDA", X_LEFT + 0.2, PMOS_BOTTOM + 0.2, X_LEFT + 0.8, PMOS_BOTTOM + 0.8)

# second stage
OUT_HIGH_BUS = PMOS_BOTTOM + 1.8
m6 = Mos("pmosHV", X_RIGHT, PMOS_ROW, M6_FINGER, 0.5, 20 * UNIT)
o1_gate = m6.gates("top")
m6.strap(m6.evens(), PMOS_BOTTOM + 0.5, to_bus=False)
m6.strap(m6.odds(), OUT_HIGH_BUS)
hwire("Metal2", m6.stripe(1) - 0.15, TRACK_OUT + 0.15, OUT_HIGH_BUS)
via("Metal2", TRACK_OUT, OUT_HIGH_BUS)
vwire("Metal3", TRACK_OUT, OUT_LOW_BUS, OUT_HIGH_BUS)
for index in range(0, m6.fingers, 2):
    via("Metal1", sum(m6.gate(index)) / 2, o1_gate)
vwire("Metal3", TRACK_O1, drain_bus[ROW_LOW]["o1"], o1_gate)
via("Metal2", TRACK_O1, o1_gate)

# clamps on o1 and out
mpdout = Mos("pmosHV", X_END - 3.1, PMOS_ROW + 2.0, CLAMP_WIDTH, 0.45)  # Mpdout, minimum-length clamp
bar_pdout = mpdout.gates("top")
mpdout.strap([0], PMOS_BOTTOM + 0.5, to_bus=False)
mpdout.strap([1], OUT_HIGH_BUS)
mpdo1 = Mos("pmosHV", X_END - 3.1, CLAMP_Y, CLAMP_WIDTH, 0.45)  # Mpdo1, minimum-length clamp
bar_pdo1 = mpdo1.gates("bottom")
mpdo1.strap([0], PMOS_TOP - 0.5, to_bus=False)
mpdo1.strap([1], o1_gate)
hwire("Metal2", TRACK_O1 - 0.15, mpdo1.stripe(1) + 0.15, o1_gate)

# pdab runs over the top on Metal4
PDAB_LINE = PMOS_TOP + 1.2
TRACK_PDAB_LEFT, TRACK_PDAB_RIGHT = mpdib.gate(0)[1] + 2.7, X_END - 0.4
stack(TRACK_PDAB_LEFT, bar_pdib, "Metal1", "Metal3")
vwire("Metal3", TRACK_PDAB_LEFT, bar_pdib, PDAB_LINE)
stack(TRACK_PDAB_LEFT, PDAB_LINE, "Metal3", "Metal4")
hwire("Metal4", TRACK_PDAB_LEFT - 0.15, TRACK_PDAB_RIGHT + 0.15, PDAB_LINE)
stack(TRACK_PDAB_RIGHT, PDAB_LINE, "Metal3", "Metal4")
vwire("Metal3", TRACK_PDAB_RIGHT, bar_pdout, PDAB_LINE)
for bar in (bar_pdout, bar_pdo1):
    x = sum(mpdout.gate(0)) / 2
    via("Metal1", x, bar)
    hwire("Metal2", x, TRACK_PDAB_RIGHT, bar, 0.29)
    via("Metal2", TRACK_PDAB_RIGHT, bar)
pin("Metal3", "pdab", TRACK_PDAB_LEFT, PDAB_LINE - 1.0)

# Cc sits over the sink and its substrate ring, which couple to its bottom plate (out) only
CAP_X, CAP_Y = X_RIGHT - 0.9, 1.6
leaf.place("cmim", CAP_X, CAP_Y, w=f"{CC_WIDTH:.4g}u", l=f"{CC_HEIGHT:.4g}u")  # Cc
RZ_X, RZ_Y = max(X_END, CAP_X + CC_WIDTH) + 3.5, PMOS_ROW + M6_FINGER - 7.2
leaf.place("rppd", RZ_X, RZ_Y, w=f"{RZ_WIDTH:.4g}u", l="5.9u")  # Rz
RZ_CENTRE = RZ_X + RZ_WIDTH / 2

# out onto the bottom plate through a Metal5 tab clear of the MIM
OUT_TAP = CAP_Y + CC_HEIGHT - 3.2
TAB_X = CAP_X - 1.0
stack(TRACK_OUT, OUT_TAP, "Metal3", "Metal4")
hwire("Metal4", TAB_X - 0.15, TRACK_OUT + 0.15, OUT_TAP)
stack(TAB_X, OUT_TAP, "Metal4", "Metal5")
hwire("Metal5", TAB_X - 0.3, CAP_X - 0.3, OUT_TAP, 1.0)
pin("Metal3", "out", TRACK_OUT, OUT_TAP - 1.0)

# o1 into the top of Rz
rz_top = RZ_Y + 5.9 + 0.28
hwire("Metal2", mpdo1.stripe(1), RZ_CENTRE, o1_gate)
vwire("Metal2", RZ_CENTRE, rz_top, o1_gate, 0.29)
via("Metal1", RZ_CENTRE, rz_top)

# cz from the bottom of Rz onto the top plate, west along TopMetal1 where the plate ends short of Rz
rz_bottom = RZ_Y - 0.28
cz_tap = rz_bottom
cz_low = CAP_Y + CC_HEIGHT - 11.62
stack(RZ_CENTRE, cz_tap, "Metal1", "Metal5")
box("Metal5", RZ_CENTRE - 0.5, cz_tap - 1.6, RZ_CENTRE + 0.5, cz_tap + 0.145)
box("TopVia1", RZ_CENTRE - 0.21, cz_tap - 1.31, RZ_CENTRE + 0.21, cz_tap - 0.89)
box("TopMetal1", RZ_CENTRE - 0.9, cz_low, RZ_CENTRE + 0.9, cz_tap - 0.2)
box("TopMetal1", min(RZ_CENTRE - 0.9, CAP_X + CC_WIDTH - 3.0), cz_low, RZ_CENTRE + 0.9, cz_low + 1.8)

leaf.layout.write(output)
