import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ota1")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
LABELS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

METAL = ["m1", "m2", "m3", "m4", "m5"]
VIA = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}

BUS = 0.38
TRACK = 0.3


def rect(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def hwire(name, x0, x1, y, width=BUS):
    rect(name, x0, y - width / 2, x1, y + width / 2)


def vwire(name, x, y0, y1, width=TRACK):
    rect(name, x - width / 2, y0, x + width / 2, y1)


def via(lower, x, y):
    # 0.19 um cut, 0.05 um of metal all round
    rect(VIA[lower], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    upper = METAL[METAL.index(lower) + 1]
    for name in (lower, upper):
        rect(name, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def stack(x, y, lower, upper):
    # intermediate pads stretched to meet the minimum metal area
    levels = METAL[METAL.index(lower):METAL.index(upper)]
    for name in levels:
        via(name, x, y)
    for name in METAL[METAL.index(lower) + 1:METAL.index(upper)]:
        rect(name, x - 0.145, y - 0.26, x + 0.145, y + 0.26)


def label(name, text, x, y):
    top.shapes(layout.layer(*LABELS[name])).insert(pya.DText(text, x, y))


def place(pcell, x, y, **params):
    cell = layout.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


class Mos:
    """A kit nmosHV or pmosHV, with its stripes, gates and the wiring that reaches them."""

    def __init__(self, pcell, x, y, finger, length, fingers=1):
        place(pcell, x, y, w=f"{finger * fingers:.4g}u", l=f"{length:.4g}u", ng=fingers)
        self.x, self.y, self.finger, self.length, self.fingers = x, y, finger, length, fingers
        self.pitch = length + 0.38
        self.top = y + finger
        self.right = x + 0.3 + fingers * self.pitch

    def stripe(self, index):
        return self.x + 0.15 + index * self.pitch

    def gate(self, index):
        left = self.x + 0.34 + index * self.pitch
        return left, left + self.length

    def gates(self, side):
        """Poly bar with a contact on every finger, under a Metal1 bar; returns the bar's centre line."""
        left, right = self.gate(0)[0], self.gate(self.fingers - 1)[1]
        low = self.top + 0.18 if side == "top" else self.y - 0.5
        rect("poly", left, low, right, low + 0.32)
        middle = low + 0.16
        for index in range(self.fingers):
            centre = sum(self.gate(index)) / 2
            rect("cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
        rect("m1", left, middle - 0.13, right, middle + 0.13)
        return middle

    def strap(self, indices, y, to_bus=True):
        """Stripes run on Metal1 out of the device to height y, and drop a via onto a Metal2 bus there."""
        for index in indices:
            x = self.stripe(index)
            end = self.y if y < self.y else self.top
            vwire("m1", x, min(y, end), max(y, end), 0.16)
            if to_bus:
                via("m1", x, y)

    def evens(self):
        return list(range(0, self.fingers + 1, 2))

    def odds(self):
        return list(range(1, self.fingers + 1, 2))


def tap_ring(pcell, x0, y0, x1, y1, width):
    """Substrate or well ties as kit tap cells, with a closed Metal1 ring over them."""
    place(pcell, x0, y0, w=f"{x1 - x0:.4g}u", l=f"{width:.4g}u")
    place(pcell, x0, y1 - width, w=f"{x1 - x0:.4g}u", l=f"{width:.4g}u")
    for x in (x0, x1 - width):
        place(pcell, x, y0 + width, w=f"{width:.4g}u", l=f"{y1 - y0 - 2 * width:.4g}u")
    metal_ring(x0, y0, x1, y1, width)


def tap_column(pcell, x, y0, y1, width):
    place(pcell, x, y0, w=f"{width:.4g}u", l=f"{y1 - y0:.4g}u")
    rect("m1", x + 0.1, y0 - 0.5, x + width - 0.1, y1 + 0.5)


def metal_ring(x0, y0, x1, y1, width):
    inset = 0.1
    rect("m1", x0 + inset, y0 + inset, x1 - inset, y0 + width - inset)
    rect("m1", x0 + inset, y1 - width + inset, x1 - inset, y1 - inset)
    rect("m1", x0 + inset, y0 + inset, x0 + width - inset, y1 - inset)
    rect("m1", x1 - width + inset, y0 + inset, x1 - inset, y1 - inset)


def dummy(device, tie_x, gate_y):
    """A dummy finger shorted to its tie column, gate included."""
    left, right = device.stripe(0) - 0.08, device.stripe(1) + 0.08
    low, high = min(device.y, gate_y - 0.13), max(device.top, gate_y + 0.13)
    rect("m1", min(tie_x, left), low, right, high)


# floorplan
X_LEFT, X_PAIR, X_RIGHT = 0.0, 11.9, 29.5
X_END = 51.5
PAIR_PITCH = 2.2
NMOS_TOP = 38.2
PMOS_BOTTOM, PMOS_TOP = 39.8, 66.2
PTAP, NTAP = 0.8, 1.0

# substrate ring and columns (VSS)
tap_ring("ptap1", X_LEFT, 0.0, X_END, NMOS_TOP, PTAP)
tap_column("ptap1", X_PAIR - 1.4, PTAP, NMOS_TOP - PTAP, PTAP)
tap_column("ptap1", X_RIGHT - 1.6, PTAP, NMOS_TOP - PTAP, PTAP)

# well ring and columns (VDDA)
tap_ring("ntap1", X_LEFT, PMOS_BOTTOM, X_END, PMOS_TOP, NTAP)
tap_column("ntap1", X_PAIR - 1.6, PMOS_BOTTOM + NTAP, PMOS_TOP - NTAP, NTAP)
tap_column("ntap1", X_RIGHT - 1.8, PMOS_BOTTOM + NTAP, PMOS_TOP - NTAP, NTAP)
rect("nwell", X_LEFT - 0.8, PMOS_BOTTOM - 0.8, X_END + 0.8, PMOS_TOP + 0.8)

# thick gate oxide over both device regions
rect("tgo", X_LEFT - 1.1, -0.4, X_END + 1.1, PMOS_TOP + 1.1)

# input pair, rows of D A B B A D over D B A A B D; A is M1 (inn, mir), B is M2 (inp, o1)
ROW_LOW, ROW_HIGH = 4.2, 21.9
PAIR_FINGER = 12.5  # a quarter of M1 and M2 (50u/1u), one finger to a unit
pair_order = {ROW_LOW: "DBAABD", ROW_HIGH: "DABBAD"}
gate_bus = {ROW_LOW: {"inp": 2.2, "inn": 3.0}, ROW_HIGH: {"inp": 35.6, "inn": 36.4}}
drain_bus = {ROW_LOW: {"tail": 17.3, "mir": 18.1, "o1": 18.9}, ROW_HIGH: {"o1": 19.7, "mir": 20.5, "tail": 21.3}}
TRACK_INN, TRACK_TAIL, TRACK_MIR = X_PAIR - 2.9, X_PAIR - 2.2, X_PAIR - 0.7
pair_right = X_PAIR + 5 * PAIR_PITCH + 1.68
TRACK_O1, TRACK_INP = pair_right + 0.7, pair_right + 1.4

for row, order in pair_order.items():
    side = "top" if row == ROW_HIGH else "bottom"
    for position, kind in enumerate(order):
        unit = Mos("nmosHV", X_PAIR + position * PAIR_PITCH, row, PAIR_FINGER, 1.0)  # dummies match the units
        bar = unit.gates(side)
        centre = sum(unit.gate(0)) / 2
        if kind == "D":
            tie = X_PAIR - 1.4 + 0.4 if position == 0 else X_RIGHT - 1.6 + 0.4
            if position == 0:
                dummy(unit, tie, bar)
            else:
                rect("m1", unit.stripe(0) - 0.08, min(unit.y, bar - 0.13), tie, max(unit.top, bar + 0.13))
            continue
        net = "inn" if kind == "A" else "inp"
        y = gate_bus[row][net]
        vwire("m1", centre, min(y, bar), max(y, bar), 0.26)
        via("m1", centre, y)
        unit.strap([0], drain_bus[row]["tail"])
        unit.strap([1], drain_bus[row]["mir" if kind == "A" else "o1"])

for row in (ROW_LOW, ROW_HIGH):
    hwire("m2", TRACK_INN - 0.15, TRACK_INP + 0.15, gate_bus[row]["inn"])
    hwire("m2", TRACK_INN - 0.15, TRACK_INP + 0.15, gate_bus[row]["inp"])
    via("m2", TRACK_INN, gate_bus[row]["inn"])
    via("m2", TRACK_INP, gate_bus[row]["inp"])
    hwire("m2", TRACK_TAIL - 0.15, pair_right - 0.2, drain_bus[row]["tail"])
    via("m2", TRACK_TAIL, drain_bus[row]["tail"])
    hwire("m2", TRACK_MIR - 0.15, pair_right - 0.2, drain_bus[row]["mir"])
    via("m2", TRACK_MIR, drain_bus[row]["mir"])
    hwire("m2", X_PAIR, TRACK_O1 + 0.15, drain_bus[row]["o1"])
    via("m2", TRACK_O1, drain_bus[row]["o1"])
vwire("m3", TRACK_INN, gate_bus[ROW_LOW]["inn"] - 3.0, gate_bus[ROW_HIGH]["inn"])
vwire("m3", TRACK_INP, gate_bus[ROW_LOW]["inp"] - 2.2, gate_bus[ROW_HIGH]["inp"])
vwire("m3", TRACK_TAIL, drain_bus[ROW_LOW]["tail"], drain_bus[ROW_HIGH]["tail"])
label("m3", "inn", TRACK_INN, 0.2)
label("m3", "inp", TRACK_INP, 0.2)

# tail source and the nb reference, left of the pair
NB_BUS, VSS_LEFT_BUS, NB_LEFT_BUS = 1.4, 18.1, 18.9
TRACK_NB, TRACK_PDA = 8.0, 1.3
m5 = Mos("nmosHV", 2.0, ROW_LOW, 12.0, 2.0, 2)  # M5, 24u/2u in two fingers as in the schematic
bar = m5.gates("bottom")
vwire("m1", (m5.gate(0)[0] + m5.gate(1)[1]) / 2, NB_BUS, bar, 0.26)
via("m1", (m5.gate(0)[0] + m5.gate(1)[1]) / 2, NB_BUS)
m5.strap([1], drain_bus[ROW_LOW]["tail"])
m5.strap([0, 2], VSS_LEFT_BUS)
hwire("m2", m5.stripe(1) - 0.15, TRACK_TAIL + 0.15, drain_bus[ROW_LOW]["tail"])

mnb = Mos("nmosHV", 2.0, 19.5, 4.0, 2.0)  # Mnb, 4u/2u reference diode
bar = mnb.gates("top")
mnb.strap([0], VSS_LEFT_BUS)
mnb.strap([1], NB_LEFT_BUS)
via("m1", sum(mnb.gate(0)) / 2, bar)
hwire("m2", sum(mnb.gate(0)) / 2 - 0.15, TRACK_NB + 0.15, bar)
via("m2", TRACK_NB, bar)

mpdnb = Mos("nmosHV", 5.3, 19.5, 2.0, 0.45)  # Mpdnb, minimum-length clamp
bar = mpdnb.gates("top")
mpdnb.strap([0], VSS_LEFT_BUS)
mpdnb.strap([1], NB_LEFT_BUS)
via("m1", sum(mpdnb.gate(0)) / 2, bar)
hwire("m2", TRACK_PDA - 0.15, sum(mpdnb.gate(0)) / 2 + 0.15, bar)
via("m2", TRACK_PDA, bar)
vwire("m3", TRACK_PDA, 0.2, bar)
label("m3", "pda", TRACK_PDA, 0.4)

hwire("m2", X_LEFT + 0.4, m5.stripe(2) + 0.15, VSS_LEFT_BUS)
via("m1", X_LEFT + 0.4, VSS_LEFT_BUS)
hwire("m2", mnb.stripe(1) - 0.15, TRACK_NB + 0.15, NB_LEFT_BUS)
via("m2", TRACK_NB, NB_LEFT_BUS)
via("m2", TRACK_NB, NB_BUS)

# second-stage sink, right of the pair
OUT_LOW_BUS, VSS_RIGHT_BUS = 20.8, 21.6
TRACK_OUT = X_END - 0.4
m7 = Mos("nmosHV", X_RIGHT, ROW_LOW, 16.0, 2.0, 8)  # M7, 128u/2u in eight fingers
bar = m7.gates("bottom")
for index in (1, 3, 5, 7):
    x = sum(m7.gate(index)) / 2
    vwire("m1", x, NB_BUS, bar, 0.26)
    via("m1", x, NB_BUS)
hwire("m2", m5.stripe(1) - 0.3, sum(m7.gate(7)) / 2 + 0.15, NB_BUS)
m7.strap(m7.odds(), OUT_LOW_BUS)
m7.strap(m7.evens(), VSS_RIGHT_BUS)
hwire("m2", m7.stripe(1) - 0.15, TRACK_OUT + 0.15, OUT_LOW_BUS)
via("m2", TRACK_OUT, OUT_LOW_BUS)
hwire("m2", X_RIGHT - 1.2, TRACK_OUT + 0.15, VSS_RIGHT_BUS)
via("m1", X_RIGHT - 1.2, VSS_RIGHT_BUS)
via("m1", TRACK_OUT, VSS_RIGHT_BUS)
label("m1", "VSS", X_LEFT + 0.4, 0.4)

# pmos mirror over the pair, D M3 M4 M4 M3 D
MIR_BUS, O1_BUS = 41.6, 42.4
PMOS_ROW = 43.2
for position, kind in enumerate("DABBAD"):
    unit = Mos("pmosHV", X_PAIR + position * PAIR_PITCH, PMOS_ROW, 15.0, 1.0)  # half of M3 or M4 (30u/1u)
    bar = unit.gates("top")
    if kind == "D":
        tie = X_PAIR - 1.6 + 0.5 if position == 0 else X_RIGHT - 1.8 + 0.5
        rect("m1", min(tie, unit.stripe(0) - 0.08), min(unit.y, bar - 0.13),
             max(tie, unit.stripe(1) + 0.08), max(unit.top, bar + 0.13))
        continue
    unit.strap([0], PMOS_BOTTOM + 0.5, to_bus=False)
    unit.strap([1], MIR_BUS if kind == "A" else O1_BUS)
    centre = sum(unit.gate(0)) / 2
    via("m1", centre, bar)
MIRROR_GATE_BUS = bar
rect("psd", X_PAIR - 0.18, PMOS_ROW - 0.4, pair_right + 0.18, PMOS_ROW + 15.4)
hwire("m2", TRACK_MIR - 0.15, X_PAIR + 4 * PAIR_PITCH + 0.99, MIRROR_GATE_BUS)
via("m2", TRACK_MIR, MIRROR_GATE_BUS)
hwire("m2", TRACK_MIR - 0.15, X_PAIR + 4 * PAIR_PITCH + 1.68, MIR_BUS)
via("m2", TRACK_MIR, MIR_BUS)
vwire("m3", TRACK_MIR, drain_bus[ROW_LOW]["mir"], MIRROR_GATE_BUS)
hwire("m2", X_PAIR + PAIR_PITCH + 1.3, TRACK_O1 + 0.15, O1_BUS)
via("m2", TRACK_O1, O1_BUS)

# bias mirror: fingers 1 and 2 are Mpb (ib), finger 3 is Mpm (nb)
IB_BUS, NB_TOP_BUS = 41.6, 42.4
TRACK_IB = 1.3
bias = Mos("pmosHV", 2.0, PMOS_ROW, 14.0, 2.0, 3)  # Mpb 28u/2u and Mpm 14u/2u share gate and source
bar = bias.gates("top")
bias.strap([0, 2], PMOS_BOTTOM + 0.5, to_bus=False)
bias.strap([1], IB_BUS)
bias.strap([3], NB_TOP_BUS)
via("m1", bias.stripe(0) + 0.5, bar)
hwire("m2", TRACK_IB - 0.15, bias.stripe(0) + 0.65, bar)
via("m2", TRACK_IB, bar)
vwire("m3", TRACK_IB, IB_BUS, bar)
via("m2", TRACK_IB, IB_BUS)
label("m3", "ib", TRACK_IB, IB_BUS + 1.0)
vwire("m3", TRACK_NB, NB_BUS, NB_TOP_BUS)
hwire("m2", TRACK_NB - 0.15, bias.stripe(3) + 0.15, NB_TOP_BUS)
via("m2", TRACK_NB, NB_TOP_BUS)

mpdib = Mos("pmosHV", 2.0, 59.6, 2.0, 0.45)  # Mpdib, minimum-length clamp
bar_pdib = mpdib.gates("bottom")
mpdib.strap([0], PMOS_TOP - 0.5, to_bus=False)
mpdib.strap([1], 63.2)
hwire("m2", TRACK_IB - 0.15, mpdib.stripe(1) + 0.15, 63.2)
via("m2", TRACK_IB, 63.2)
vwire("m3", TRACK_IB, bar, 63.2)
hwire("m1", mpdib.gate(0)[0], mpdib.gate(0)[1] + 3.0, bar_pdib, 0.26)

hwire("m2", TRACK_IB - 0.15, bias.stripe(1) + 0.15, IB_BUS)
label("m1", "VDDA", X_LEFT + 0.5, PMOS_BOTTOM + 0.5)

# second stage
OUT_HIGH_BUS = 41.6
m6 = Mos("pmosHV", X_RIGHT, PMOS_ROW, 20.0, 0.5, 20)  # M6, 400u/0.5u in twenty fingers
o1_gate = m6.gates("top")
m6.strap(m6.evens(), PMOS_BOTTOM + 0.5, to_bus=False)
m6.strap(m6.odds(), OUT_HIGH_BUS)
hwire("m2", m6.stripe(1) - 0.15, TRACK_OUT + 0.15, OUT_HIGH_BUS)
via("m2", TRACK_OUT, OUT_HIGH_BUS)
vwire("m3", TRACK_OUT, OUT_LOW_BUS, OUT_HIGH_BUS)
for index in range(0, 20, 2):
    via("m1", sum(m6.gate(index)) / 2, o1_gate)
vwire("m3", TRACK_O1, drain_bus[ROW_LOW]["o1"], o1_gate)
via("m2", TRACK_O1, o1_gate)
label("m3", "out", TRACK_OUT, 30.0)

# clamps on o1 and out
mpdout = Mos("pmosHV", 48.4, PMOS_ROW + 2.0, 2.0, 0.45)  # Mpdout, minimum-length clamp
bar_pdout = mpdout.gates("top")
mpdout.strap([0], PMOS_BOTTOM + 0.5, to_bus=False)
mpdout.strap([1], OUT_HIGH_BUS)
mpdo1 = Mos("pmosHV", 48.4, 59.6, 2.0, 0.45)  # Mpdo1, minimum-length clamp
bar_pdo1 = mpdo1.gates("bottom")
mpdo1.strap([0], PMOS_TOP - 0.5, to_bus=False)
mpdo1.strap([1], o1_gate)
hwire("m2", TRACK_O1 - 0.15, mpdo1.stripe(1) + 0.15, o1_gate)

# pdab runs over the top on Metal4
PDAB_LINE = PMOS_TOP + 1.2
TRACK_PDAB_LEFT, TRACK_PDAB_RIGHT = mpdib.gate(0)[1] + 2.7, X_END - 0.4
stack(TRACK_PDAB_LEFT, bar_pdib, "m1", "m3")
vwire("m3", TRACK_PDAB_LEFT, bar_pdib, PDAB_LINE)
stack(TRACK_PDAB_LEFT, PDAB_LINE, "m3", "m4")
hwire("m4", TRACK_PDAB_LEFT - 0.15, TRACK_PDAB_RIGHT + 0.15, PDAB_LINE)
stack(TRACK_PDAB_RIGHT, PDAB_LINE, "m3", "m4")
vwire("m3", TRACK_PDAB_RIGHT, bar_pdout, PDAB_LINE)
for bar in (bar_pdout, bar_pdo1):
    x = sum(mpdout.gate(0)) / 2
    via("m1", x, bar)
    hwire("m2", x, TRACK_PDAB_RIGHT, bar, 0.29)
    via("m2", TRACK_PDAB_RIGHT, bar)
label("m3", "pdab", TRACK_PDAB_LEFT, PDAB_LINE - 1.0)

# Cc sits over the sink and its substrate ring, which couple to its bottom plate (out) only
CAP_X, CAP_Y = X_RIGHT - 0.9, 1.6
place("cmim", CAP_X, CAP_Y, w="31.62u", l="31.62u")  # Cc, 1.5 pF
RZ_X, RZ_Y = X_END + 3.5, 56.0
place("rppd", RZ_X, RZ_Y, w="2u", l="5.9u")  # Rz, 800 ohm

# out onto the bottom plate through a Metal5 tab clear of the MIM
OUT_TAP = 30.0
TAB_X = CAP_X - 1.0
stack(TRACK_OUT, OUT_TAP, "m3", "m4")
hwire("m4", TAB_X - 0.15, TRACK_OUT + 0.15, OUT_TAP)
stack(TAB_X, OUT_TAP, "m4", "m5")
hwire("m5", TAB_X - 0.3, CAP_X - 0.3, OUT_TAP, 1.0)

# o1 into the top of Rz
rz_top = RZ_Y + 5.9 + 0.28
hwire("m2", mpdo1.stripe(1), RZ_X + 1.0, o1_gate)
vwire("m2", RZ_X + 1.0, rz_top, o1_gate, 0.29)
via("m1", RZ_X + 1.0, rz_top)

# cz from the bottom of Rz up onto the top plate
rz_bottom = RZ_Y - 0.28
cz_tap = rz_bottom
stack(RZ_X + 1.0, cz_tap, "m1", "m5")
rect("m5", RZ_X + 0.5, cz_tap - 1.6, RZ_X + 1.5, cz_tap + 0.145)
rect("topvia1", RZ_X + 0.79, cz_tap - 1.31, RZ_X + 1.21, cz_tap - 0.89)
rect("topmetal1", RZ_X + 0.1, CAP_Y + 20.0, RZ_X + 1.9, cz_tap - 0.2)

layout.write(output)
