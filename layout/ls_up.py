import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from kit import Leaf

# ls_up pulls nb up and reads its outputs from nb, so a missing VDDD reads as power-down and reset; ls_up_clk
# pulls na up and reads from na, so it reads as a low clock
cell = globals().get("cell", "ls_up")
PULLED = {"ls_up": "nb", "ls_up_clk": "na"}[cell]
FIRST, SECOND = ("outb", "out") if cell == "ls_up" else ("out", "outb")
SECOND_WIDTH = 1.0 if cell == "ls_up" else 0.5  # ls_up_clk's outb carries route only

leaf = Leaf(cell)
box = leaf.box

# rows and routing channel
# NMOS gates are contacted below their row and PMOS gates above theirs, so source and drain stripes meet
# the Metal2 tracks between the rows on Metal1 risers and the gates reach them on Metal3.
NTOP = 6.5
TRACK_LOW, TRACK_PITCH = 7.3, 0.65
TRACKS = ["VSS", "in", "inb", "na", "nb", FIRST, SECOND, "VDDD", "VDDA"]
PBOT = TRACK_LOW + TRACK_PITCH * len(TRACKS) + 0.4
NTAP_LOW = PBOT + 3.2
RAIL_LOW = 0.3

# domains: the lv devices west of the thick oxide in a well on VDDD, the hv devices east of it in a well
# on VDDA; the wells stand 2.3 um apart, 0.5 um beyond NW.b1 (wells on different nets), since the kit's deck
# sees both wells as one net and cannot check that rule here
WEST = 0.6
LV_X = 1.9
LV_WELL_EAST = 3.12
TGO_WEST = 4.2
HV_WELL_WEST = LV_WELL_EAST + 2.3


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


def riser(x, low, high):
    # Metal3 from a plate's via stack to a track
    box("Metal3", x - 0.145, low, x + 0.145, high)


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
        pad = max(half, 0.18)  # 0.09 um2 of Metal1 on a short lv gate
        box("Metal1", self.centre - pad, middle - 0.13, self.centre + pad, middle + 0.13)
        return middle

    def wire(self):
        for stripe, net in zip(self.stripes, self.nets):
            if net is None:
                # an inner stripe of a series stack, lengthened to the minimum Metal1 area
                box("Metal1", stripe - 0.08, PBOT - 0.3, stripe + 0.08, PBOT)
                continue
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
        riser(self.centre, min(y, bar), max(y, bar))
        via2(self.centre, y)
        taps[self.gate].append(self.centre)
        return self


def nmos(x, w, l, nets, gate, pcell="nmosHV"):
    return Device(pcell, x, w, l, nets, gate).wire()


def pmos(x, w, l, nets, gate, pcell="pmosHV", ng=1):
    return Device(pcell, x, w, l, nets, gate, ng).wire()


# input inverter, lv; the pmos stands over the nmos on the same drain and gate lines
nmos(LV_X, 0.5, 0.13, ["VSS", "inb"], "in", "nmos")  # M1
pmos(LV_X, 1.0, 0.13, ["VDDD", "inb"], "in", "pmos")  # M2

# cross-coupled core, each pmos over the nmos whose drain it shares
CORE_A, CORE_B = 6.2, 9.6
nmos(CORE_A, 4.0, 0.45, ["na", "VSS"], "in")  # M3
pmos(CORE_A, 0.6, 2.0, ["na", "VDDA"], "nb")  # M5
pmos(CORE_B, 0.6, 2.0, ["VDDA", "nb"], "na")  # M6
nmos(CORE_B + 1.55, 4.0, 0.45, ["VSS", "nb"], "inb")  # M4

# weak pull-up: M7 and M8 are the two fingers of one PCell, in series through the middle stripe
PULL_X = 13.0
pull = pmos(PULL_X, 0.6, 10.0, [PULLED, None, "VDDA"], "VSS", ng=2)

# output inverters, read from the pulled node
OUT_X = PULL_X + 0.3 + 2 * 10.38 + 0.8
nmos(OUT_X, 1.0, 0.45, ["VSS", FIRST], PULLED)  # M9
pmos(OUT_X, 2.0, 0.45, ["VDDA", FIRST], PULLED)  # M10
nmos(OUT_X + 1.8, SECOND_WIDTH, 0.45, ["VSS", SECOND], FIRST)  # M11
pmos(OUT_X + 1.8, 2 * SECOND_WIDTH, 0.45, ["VDDA", SECOND], FIRST)  # M12
EAST = OUT_X + 1.8 + 1.13 + 1.0

# C1 under the pull-up, bottom plate (the pulled node) on Metal5 and top plate (VDDA) on TopMetal1
CAP_X, CAP_Y = 14.6, 1.6
leaf.place("cmim", CAP_X, CAP_Y, w="2.6u", l="2.6u")
plate = CAP_X + 1.3
square("Via4", plate, CAP_Y - 0.3, 0.19)
box("Metal4", plate - 0.145, CAP_Y - 0.56, plate + 0.145, CAP_Y - 0.04)
square("Via3", plate, CAP_Y - 0.3, 0.19)
square("Metal3", plate, CAP_Y - 0.3, 0.29)
riser(plate, CAP_Y - 0.3, track_y(PULLED))
via2(plate, track_y(PULLED))
taps[PULLED].append(plate)

top_via = CAP_X + 5.2
box("TopMetal1", CAP_X + 1.0, CAP_Y + 0.48, top_via + 0.82, CAP_Y + 2.12)
square("TopVia1", top_via, CAP_Y + 1.3, 0.42)
square("Metal5", top_via, CAP_Y + 1.3, 0.62)
square("Via4", top_via, CAP_Y + 1.3, 0.19)
box("Metal4", top_via - 0.145, CAP_Y + 1.04, top_via + 0.145, CAP_Y + 1.56)
square("Via3", top_via, CAP_Y + 1.3, 0.19)
riser(top_via, CAP_Y + 1.3 - 0.145, track_y("VDDA"))
via2(top_via, track_y("VDDA"))
taps["VDDA"].append(top_via)

# channel tracks
VDDA_RISER = CORE_A + 3.04
taps["VSS"].append(WEST)
taps["VDDD"].append(WEST + 0.8)
taps["VDDA"].append(VDDA_RISER)
taps["in"].append(WEST + 0.2)
for net in ("out", "outb"):
    taps[net].append(EAST - 0.4)
for net, xs in taps.items():
    y = track_y(net)
    box("Metal2", min(xs) - 0.145, y - 0.15, max(xs) + 0.145, y + 0.15)
y = track_y("in")
leaf.pin("Metal2", "in", WEST + 0.1, y - 0.15, WEST + 0.5, y + 0.15)
for net in ("out", "outb"):
    y = track_y(net)
    leaf.pin("Metal2", net, EAST - 0.7, y - 0.15, EAST - 0.3, y + 0.15)

# substrate ties along the south edge, one strip each side of the thick-oxide edge
leaf.place("ptap1", WEST - 0.4, RAIL_LOW, w=f"{TGO_WEST - 0.7 - WEST + 0.4:.4g}u", l="1u")
leaf.place("ptap1", TGO_WEST + 0.3, RAIL_LOW, w=f"{EAST - TGO_WEST - 0.3:.4g}u", l="1u")
box("Metal1", WEST - 0.3, RAIL_LOW + 0.1, EAST - 0.1, RAIL_LOW + 0.9)
via1(WEST, track_y("VSS"))
box("Metal1", WEST - 0.08, RAIL_LOW + 0.5, WEST + 0.08, track_y("VSS"))
leaf.pin("Metal1", "VSS", WEST, RAIL_LOW + 0.1, WEST + 1.0, RAIL_LOW + 0.9)

# well ties along the north edge, one strip a well, and a riser from each supply track
leaf.place("ntap1", WEST + 0.4, NTAP_LOW, w=f"{LV_WELL_EAST - 0.3 - WEST - 0.4:.4g}u", l="1u")
box("Metal1", WEST + 0.5, NTAP_LOW + 0.1, LV_WELL_EAST - 0.4, NTAP_LOW + 0.9)
via1(WEST + 0.8, track_y("VDDD"))
box("Metal1", WEST + 0.72, track_y("VDDD"), WEST + 0.88, NTAP_LOW + 0.5)
leaf.pin("Metal1", "VDDD", WEST + 0.5, NTAP_LOW + 0.1, WEST + 1.5, NTAP_LOW + 0.9)

hv_tap_west = HV_WELL_WEST + 0.62
leaf.place("ntap1", hv_tap_west, NTAP_LOW, w=f"{EAST - 0.6 - hv_tap_west:.4g}u", l="1u")
box("Metal1", hv_tap_west + 0.1, NTAP_LOW + 0.1, EAST - 0.7, NTAP_LOW + 0.9)
via1(VDDA_RISER, track_y("VDDA"))
box("Metal1", VDDA_RISER - 0.08, track_y("VDDA"), VDDA_RISER + 0.08, NTAP_LOW + 0.5)
leaf.pin("Metal1", "VDDA", hv_tap_west + 0.1, NTAP_LOW + 0.1, hv_tap_west + 1.1, NTAP_LOW + 0.9)

# wells, p+ implant over the hv pmos row, thick oxide over the hv devices only
box("NWell", WEST - 0.22, PBOT - 0.62, LV_WELL_EAST, NTAP_LOW + 1.62)
box("NWell", HV_WELL_WEST, PBOT - 0.62, EAST - 0.6 + 0.62, NTAP_LOW + 1.62)
box("pSD", CORE_A - 0.18, PBOT - 0.4, OUT_X + 1.8 + 1.13 + 0.18, PBOT + 2.4)
box("ThickGateOx", TGO_WEST, RAIL_LOW - 0.3, EAST + 0.3, NTAP_LOW + 2.0)

leaf.layout.write(output)
