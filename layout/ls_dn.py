import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from kit import Leaf

leaf = Leaf("ls_dn")
box = leaf.box

# rows and routing channel
# NMOS gates are contacted below their row and PMOS gates above theirs, so source and drain stripes meet
# the Metal2 tracks between the rows on Metal1 risers and the gates reach them on Metal3.
NTOP = 3.0
TRACK_LOW, TRACK_PITCH = 3.8, 0.65
TRACKS = ["VSS", "in", "mid", "out", "VDDD"]
PBOT = TRACK_LOW + TRACK_PITCH * len(TRACKS) + 0.4
NTAP_LOW = PBOT + 3.2
RAIL_LOW = 0.3

# every device is hv, and the pmos well sits on VDDD
WEST = 0.6
X = 2.4


def track_y(net):
    return TRACK_LOW + TRACK_PITCH * TRACKS.index(net)


taps = {net: [] for net in TRACKS}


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
    def __init__(self, pcell, x, w, l, nets, gate, ng=1):
        self.nmos = pcell.startswith("nmos")
        finger = w / ng
        self.y = NTOP - finger if self.nmos else PBOT
        self.top = self.y + finger
        self.l = l
        stripes, gates = leaf.mos(pcell, x, self.y, w, l, ng)
        self.stripes = stripes
        self.left, self.right = gates[0], gates[-1] + l
        self.centre = gates[0] + l / 2
        self.nets, self.gate = nets, gate

    def bar(self):
        # poly bar over every gate with one contact, under a Metal1 pad
        low = self.y - 0.5 if self.nmos else self.top + 0.18
        half = max(self.l, 0.3) / 2
        box("GatPoly", min(self.left, self.centre - half), low, max(self.right, self.centre + half), low + 0.32)
        middle = low + 0.16
        square("Cont", self.centre, middle, 0.16)
        pad = max(half, 0.145)
        box("Metal1", self.centre - pad, middle - 0.13, self.centre + pad, middle + 0.13)
        return middle

    def wire(self):
        for stripe, net in zip(self.stripes, self.nets):
            end = NTOP if self.nmos else PBOT
            y = track_y(net)
            box("Metal1", stripe - 0.08, min(y, end), stripe + 0.08, max(y, end))
            via1(stripe, y)
            taps[net].append(stripe)
        bar = self.bar()
        y = track_y(self.gate)
        via1(self.centre, bar)
        box("Metal2", self.centre - 0.145, bar - 0.26, self.centre + 0.145, bar + 0.26)
        via2(self.centre, bar)
        box("Metal3", self.centre - 0.145, min(y, bar), self.centre + 0.145, max(y, bar))
        via2(self.centre, y)
        taps[self.gate].append(self.centre)
        return self


def nmos(x, w, l, nets, gate, pcell="nmosHV"):
    return Device(pcell, x, w, l, nets, gate).wire()


def pmos(x, w, l, nets, gate, pcell="pmosHV"):
    return Device(pcell, x, w, l, nets, gate).wire()


# two inverters, each pmos over its nmos on the same drain and gate lines
nmos(X, 0.5, 0.45, ["VSS", "mid"], "in")  # M1
pmos(X, 2.0, 0.45, ["VDDD", "mid"], "in")  # M2
nmos(X + 1.8, 0.5, 0.45, ["VSS", "out"], "mid")  # M3
pmos(X + 1.8, 2.0, 0.45, ["VDDD", "out"], "mid")  # M4
EAST = X + 1.8 + 1.13 + 1.0

# channel tracks
taps["VSS"].append(WEST)
taps["VDDD"].append(WEST + 0.8)
taps["in"].append(WEST + 0.2)
taps["out"].append(EAST - 0.4)
for net, xs in taps.items():
    y = track_y(net)
    box("Metal2", min(xs) - 0.145, y - 0.15, max(xs) + 0.145, y + 0.15)
y = track_y("in")
leaf.pin("Metal2", "in", WEST + 0.1, y - 0.15, WEST + 0.5, y + 0.15)
y = track_y("out")
leaf.pin("Metal2", "out", EAST - 0.7, y - 0.15, EAST - 0.3, y + 0.15)

# substrate ties along the south edge, VSS riser from the channel
leaf.place("ptap1", WEST - 0.4, RAIL_LOW, w=f"{EAST - WEST + 0.4:.4g}u", l="1u")
box("Metal1", WEST - 0.3, RAIL_LOW + 0.1, EAST - 0.1, RAIL_LOW + 0.9)
via1(WEST, track_y("VSS"))
box("Metal1", WEST - 0.08, RAIL_LOW + 0.5, WEST + 0.08, track_y("VSS"))
leaf.pin("Metal1", "VSS", WEST, RAIL_LOW + 0.1, WEST + 1.0, RAIL_LOW + 0.9)

# well ties along the north edge, VDDD riser from the channel
leaf.place("ntap1", WEST + 0.4, NTAP_LOW, w=f"{EAST - 0.6 - WEST - 0.4:.4g}u", l="1u")
box("Metal1", WEST + 0.5, NTAP_LOW + 0.1, EAST - 0.7, NTAP_LOW + 0.9)
via1(WEST + 0.8, track_y("VDDD"))
box("Metal1", WEST + 0.72, track_y("VDDD"), WEST + 0.88, NTAP_LOW + 0.5)
leaf.pin("Metal1", "VDDD", WEST + 0.5, NTAP_LOW + 0.1, WEST + 1.5, NTAP_LOW + 0.9)

# one well, one p+ implant over the pmos row, thick oxide over everything
box("NWell", WEST - 0.22, PBOT - 0.62, EAST + 0.02, NTAP_LOW + 1.62)
box("pSD", X - 0.18, PBOT - 0.4, X + 1.8 + 1.13 + 0.18, PBOT + 2.4)
box("ThickGateOx", WEST - 0.7, RAIL_LOW - 0.3, EAST + 0.3, NTAP_LOW + 2.0)

leaf.layout.write(output)
