import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from kit import Leaf

leaf = Leaf("comp")
box = leaf.box

# rows and routing channel
# Every device is one finger. NMOS gates are contacted below their row and PMOS gates above theirs, so
# all source and drain stripes meet the Metal2 tracks of the channel between the rows on Metal1 risers,
# and the gates reach the same tracks on Metal3.
NTOP = 6.0
TRACK_LOW, TRACK_PITCH = 6.8, 0.65
# Each net of a symmetric pair runs between grounded shields and over the same length as its partner,
# so the two sides of the latch see equal wiring capacitance.
TRACKS = ["VSS", "tail", "shield", "ap", "shield", "an", "shield", "on", "shield", "op", "shield", "onb",
          "shield", "opb", "shield", "d", "db", "VDDA", "clk"]
PAIRS = [("ap", "an"), ("on", "op"), ("onb", "opb"), ("d", "db")]
PBOT = TRACK_LOW + TRACK_PITCH * len(TRACKS) + 0.4
INP_Y, INN_Y = 2.9, 2.3
RAIL_LOW = 0.3


def track_y(net):
    return TRACK_LOW + TRACK_PITCH * TRACKS.index(net)


PARTNER = {first: second for pair in PAIRS for first, second in (pair, pair[::-1])}


def riser_end(net, nmos):
    # a riser of a paired net runs on to its partner's track where that lies farther from the row, so both
    # nets cross the same tracks
    ys = [track_y(net), track_y(PARTNER.get(net, net))]
    return max(ys) if nmos else min(ys)


taps = {net: [] for net in TRACKS if net != "shield"}


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    square("Via1", x, y, 0.19)
    square("Metal1", x, y, 0.29)
    square("Metal2", x, y, 0.29)


def via2(x, y):
    square("Via2", x, y, 0.19)
    square("Metal2", x, y, 0.29)
    square("Metal3", x, y, 0.29)


class Device:
    def __init__(self, pcell, x, w, l, nets, gate):
        self.nmos = pcell.startswith("nmos")
        self.y = NTOP - w if self.nmos else PBOT
        self.w, self.l = w, l
        stripes, gates = leaf.mos(pcell, x, self.y, w, l)
        self.stripes = stripes
        self.centre = gates[0] + l / 2
        self.left, self.right = x, x + l + 0.68
        self.nets, self.gate = nets, gate

    def bar(self):
        # poly bar with one contact, under a Metal1 pad
        low = self.y - 0.5 if self.nmos else self.y + self.w + 0.18
        half = max(self.l, 0.3) / 2
        box("GatPoly", self.centre - half, low, self.centre + half, low + 0.32)
        middle = low + 0.16
        square("Cont", self.centre, middle, 0.16)
        box("Metal1", self.centre - max(half, 0.145), middle - 0.13, self.centre + max(half, 0.145), middle + 0.13)
        return middle

    def wire(self):
        for stripe, net in zip(self.stripes, self.nets):
            if net is None:
                continue
            end = NTOP if self.nmos else PBOT
            y, reach = track_y(net), riser_end(net, self.nmos)
            box("Metal1", stripe - 0.08, min(reach, end), stripe + 0.08, max(reach, end))
            via1(stripe, y)
            taps[net].append(stripe)
        if self.gate is None:
            return
        bar = self.bar()
        y, reach = track_y(self.gate), riser_end(self.gate, self.nmos)
        via1(self.centre, bar)
        box("Metal2", self.centre - 0.145, bar - 0.26, self.centre + 0.145, bar + 0.26)
        via2(self.centre, bar)
        box("Metal3", self.centre - 0.145, min(reach, bar), self.centre + 0.145, max(reach, bar))
        via2(self.centre, y)
        taps[self.gate].append(self.centre)


def nmos(x, w, l, nets, gate):
    return Device("nmosHV", x, w, l, nets, gate)


def pmos(x, w, l, nets, gate):
    return Device("pmosHV", x, w, l, nets, gate)


# input pair, D A B B A D about the axis; A is M2 (inp, ap), B is M3 (inn, an)
# The drains of neighbouring A and B units face each other across the gaps and the tail stripes face a dummy or
# each other, so ap and an see the same neighbours.
UNIT_PITCH = 3.3
PAIR_X = 8.0
pair = []
for position, kind in enumerate("DABBAD"):
    x = PAIR_X + position * UNIT_PITCH
    if kind == "D":
        unit = nmos(x, 2.0, 2.0, [None, None], None)  # dummies match the units
        unit.bar()
        box("Metal1", unit.stripes[0] - 0.08, RAIL_LOW + 0.5, unit.stripes[1] + 0.08, NTOP)
        continue
    drain = "ap" if kind == "A" else "an"
    nets = ["tail", drain] if (kind == "A") == (position < 3) else [drain, "tail"]
    unit = nmos(x, 2.0, 2.0, nets, None)  # half of M2 or M3 (4u/2u)
    unit.wire()
    bar = unit.bar()
    y = INP_Y if kind == "A" else INN_Y
    box("Metal1", unit.centre - 0.08, y, unit.centre + 0.08, bar)
    via1(unit.centre, y)
    pair.append((kind, unit.centre))
AXIS = PAIR_X + 3 * UNIT_PITCH - 0.31

for net, y in (("inp", INP_Y), ("inn", INN_Y)):
    xs = [x for kind, x in pair if (kind == "A") == (net == "inp")]
    box("Metal2", min(xs) - 0.145, y - 0.15, max(xs) + 0.145, y + 0.15)
    leaf.pin("Metal2", net, min(xs), y - 0.15, min(xs) + 0.3, y + 0.15)


def mirrored(right):
    # left edge of the mirror image of a device whose right edge is at x = right
    return 2 * AXIS - right


# latch nmos and buffers, mirrored about the pair's axis
M4_X, M13_X = 5.2, 2.4
nmos(M4_X, 2.0, 1.0, ["ap", "on"], "op").wire()  # M4
nmos(mirrored(M4_X + 1.68), 2.0, 1.0, ["op", "an"], "on").wire()  # M5
nmos(M13_X, 1.0, 0.45, ["VSS", "onb"], "on").wire()  # M13
nmos(mirrored(M13_X + 1.13), 1.0, 0.45, ["opb", "VSS"], "op").wire()  # M15

# sr latch nmos and the tail, east of the strongarm
SR_X = mirrored(M13_X) + 1.6
nmos(SR_X, 1.0, 0.45, ["d", "VSS"], "db").wire()  # M19
nmos(SR_X + 2.0, 1.0, 0.45, ["VSS", "d"], "opb").wire()  # M18
nmos(SR_X + 4.0, 1.0, 0.45, ["db", "VSS"], "d").wire()  # M23
nmos(SR_X + 6.0, 1.0, 0.45, ["VSS", "db"], "onb").wire()  # M22
TAIL_X = SR_X + 8.2
nmos(TAIL_X, 0.45, 4.0, ["tail", "VSS"], "clk").wire()  # M1, weak tail as in the schematic
NMOS_EAST = TAIL_X + 4.68

# latch pmos, resets and buffers, mirrored
# A pmos that shares a net with the nmos below it sits on the same stripe or gate line.
PMOS_SPOTS = [
    # left edge, w, l, stripe nets, gate; the mirror image on the right carries the other side's nets
    (M13_X, 0.45, 0.45, ["VDDA", "onb"], "on", ["opb", "VDDA"], "op"),  # M12 and M14
    (M4_X - 0.83, 1.0, 0.45, ["VDDA", "ap"], "clk", ["an", "VDDA"], "clk"),  # M10 and M11
    (6.8, 1.0, 0.45, ["VDDA", "on"], "clk", ["op", "VDDA"], "clk"),  # M8 and M9
    (12.0, 2.0, 1.0, ["VDDA", "on"], "op", ["op", "VDDA"], "on"),  # M6 and M7
]
for x, w, l, left_nets, left_gate, right_nets, right_gate in PMOS_SPOTS:
    pmos(x, w, l, left_nets, left_gate).wire()
    pmos(mirrored(x + l + 0.68), w, l, right_nets, right_gate).wire()


# sr latch pmos; the series node of each pair is a Metal1 jumper under the row
def series(upper, lower):
    y = PBOT - 0.45
    box("Metal1", upper.stripes[1] - 0.08, y - 0.13, lower.stripes[0] + 0.08, PBOT)
    for stripe in (upper.stripes[1], lower.stripes[0]):
        box("Metal1", stripe - 0.08, y, stripe + 0.08, PBOT)


m17 = pmos(SR_X, 2.0, 0.45, ["VDDA", None], "db")  # M17
m16 = pmos(SR_X + 2.0, 2.0, 0.45, [None, "d"], "opb")  # M16
m21 = pmos(SR_X + 4.0, 2.0, 0.45, ["VDDA", None], "d")  # M21
m20 = pmos(SR_X + 6.0, 2.0, 0.45, [None, "db"], "onb")  # M20
for device in (m17, m16, m21, m20):
    device.wire()
series(m17, m16)
series(m21, m20)
PMOS_EAST = SR_X + 6.0 + 1.13

# channel tracks
WEST, EAST = 0.6, NMOS_EAST + 1.0
taps["VSS"].append(WEST)
taps["VDDA"].append(WEST + 0.8)
for net in ("clk", "d", "db"):
    taps[net].append(EAST - 0.4)
# clk starts west of M12, so the risers of M12 cross it as those of M14 do
taps["clk"].append(M13_X + 0.15)
for first, second in PAIRS:
    taps[first] = taps[second] = taps[first] + taps[second]
for net, xs in taps.items():
    y = track_y(net)
    box("Metal2", min(xs) - 0.145, y - 0.15, max(xs) + 0.145, y + 0.15)
for net in ("clk", "d", "db"):
    y = track_y(net)
    leaf.pin("Metal2", net, EAST - 0.7, y - 0.15, EAST - 0.3, y + 0.15)
for index, net in enumerate(TRACKS):
    if net == "shield":
        y = TRACK_LOW + TRACK_PITCH * index
        box("Metal2", WEST - 0.145, y - 0.15, EAST - 0.255, y + 0.15)
        via1(WEST, y)

# substrate ties along the south edge, VSS riser from the channel
leaf.place("ptap1", WEST - 0.4, RAIL_LOW, w=f"{EAST - WEST + 0.4:.4g}u", l="1u")
box("Metal1", WEST - 0.3, RAIL_LOW + 0.1, EAST - 0.1, RAIL_LOW + 0.9)
via1(WEST, track_y("VSS"))
box("Metal1", WEST - 0.08, RAIL_LOW + 0.5, WEST + 0.08, TRACK_LOW + TRACK_PITCH * (len(TRACKS) - 5))
leaf.pin("Metal1", "VSS", WEST, RAIL_LOW + 0.1, WEST + 1.0, RAIL_LOW + 0.9)

# well ties along the north edge, VDDA riser from the channel
NTAP_LOW = PBOT + 2.0 + 1.2
leaf.place("ntap1", WEST + 0.4, NTAP_LOW, w=f"{PMOS_EAST - WEST - 0.4:.4g}u", l="1u")
box("Metal1", WEST + 0.5, NTAP_LOW + 0.1, PMOS_EAST - 0.1, NTAP_LOW + 0.9)
via1(WEST + 0.8, track_y("VDDA"))
box("Metal1", WEST + 0.72, track_y("VDDA"), WEST + 0.88, NTAP_LOW + 0.5)
leaf.pin("Metal1", "VDDA", WEST + 0.5, NTAP_LOW + 0.1, WEST + 1.5, NTAP_LOW + 0.9)

# one well, one p+ implant over the pmos row, thick oxide over everything
box("NWell", WEST - 0.22, PBOT - 0.62, PMOS_EAST + 0.62, NTAP_LOW + 1.62)
box("pSD", M13_X - 0.18, PBOT - 0.4, PMOS_EAST + 0.18, PBOT + 2.4)
box("ThickGateOx", WEST - 0.7, RAIL_LOW - 0.3, EAST + 0.3, NTAP_LOW + 2.0)

leaf.layout.write(output)
