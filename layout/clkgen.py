import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from kit import Leaf

leaf = Leaf("clkgen")
box = leaf.box

# devices of cells/clkgen.spice, column by column from west to east: name, drain, gate, source, w, l
# Each column holds its nmos below the channel and its pmos above it. Each phase's long delay devices form
# a group of their own between the drivers that they feed, so the slow nodes stay short. The port bus runs
# south of the VSS rail, out of the channel, and only the strong drivers reach down to it.
COLUMNS = [
    # latch storage, phase 1 bottom-plate drivers and the latch gates, which f1 and f1b feed
    [("Ml5", "dl", "dlb", "VSS", 0.3, 0.45), ("Ml6", "dl", "dlb", "VDDA", 0.6, 0.45)],
    [("Ml3", "dlb", "dx", "VSS", 0.3, 0.45), ("Ml4", "dlb", "dx", "VDDA", 0.6, 0.45)],
    [("Mq5", "p1d", "f1x", "VSS", 1.5, 0.45), ("Mq6", "p1d", "f1x", "VDDA", 3, 0.45)],
    [("Mq3", "p1db", "f1", "VSS", 1.5, 0.45), ("Mq4", "p1db", "f1", "VDDA", 3, 0.45)],
    [("Mq1", "f1x", "f1", "VSS", 0.6, 0.45), ("Mq2", "f1x", "f1", "VDDA", 1.2, 0.45)],
    [("Ml1", "dx", "f1", "d", 0.6, 0.45), ("Ml2", "dx", "f1b", "d", 0.6, 0.45)],
    [("Ml7", "dx", "f1b", "dl", 0.3, 0.45), ("Ml8", "dx", "f1", "dl", 0.3, 0.45)],
    # phase 1 delay devices
    [("Md7", "f1", "f1b", "VSS", 0.3, 2), ("Md8", "f1", "f1b", "VDDA", 0.6, 2)],
    [("Md5", "f1b", "e1", "VSS", 0.3, 2), ("Md6", "f1b", "e1", "VDDA", 0.6, 2)],
    [("Md1", "e1b", "n1", "VSS", 0.3, 3), ("Md2", "e1b", "n1", "VDDA", 0.6, 3)],
    [("Md3", "e1", "e1b", "VSS", 0.3, 3), ("Md4", "e1", "e1b", "VDDA", 0.6, 3)],
    # phase 1 top-plate drivers
    [("Mp1", "e1x", "e1", "VSS", 0.6, 0.45), ("Mp2", "e1x", "e1", "VDDA", 1.2, 0.45)],
    [("Mp3", "p1b", "e1", "VSS", 1.5, 0.45), ("Mp4", "p1b", "e1", "VDDA", 3, 0.45)],
    [("Mp5", "p1", "e1x", "VSS", 1.5, 0.45), ("Mp6", "p1", "e1x", "VDDA", 3, 0.45)],
    # clock inverse and the two enables
    [("Ma1", "n1", "ckb", "VSS", 0.6, 0.45), ("Ma3", "xa", "ckb", "VDDA", 3, 0.45)],
    [("Ma2", "n1", "p2d", "VSS", 0.6, 0.45), ("Ma4", "xa", "p2d", "ya", 3, 0.45)],
    [("Ma5", "n1", "seln", "VSS", 0.6, 0.45), ("Ma7", "ya", "seln", "za", 3, 0.45)],
    [("Ma6", "n1", "selp", "VSS", 0.6, 0.45), ("Ma8", "za", "selp", "n1", 3, 0.45)],
    [("Mc1", "ckb", "clka", "VSS", 0.6, 0.45), ("Mc2", "ckb", "clka", "VDDA", 1.2, 0.45)],
    [("Mb1", "n2", "clka", "VSS", 0.6, 0.45), ("Mb3", "xb", "clka", "VDDA", 2.4, 0.45)],
    [("Mb2", "n2", "p1d", "VSS", 0.6, 0.45), ("Mb4", "n2", "p1d", "xb", 2.4, 0.45)],
    # phase 2 top-plate drivers
    [("Mr5", "p2", "e2x", "VSS", 1.5, 0.45), ("Mr6", "p2", "e2x", "VDDA", 3, 0.45)],
    [("Mr3", "p2b", "e2", "VSS", 1.5, 0.45), ("Mr4", "p2b", "e2", "VDDA", 3, 0.45)],
    [("Mr1", "e2x", "e2", "VSS", 0.6, 0.45), ("Mr2", "e2x", "e2", "VDDA", 1.2, 0.45)],
    # phase 2 delay devices
    [("Md11", "e2", "e2b", "VSS", 0.3, 3), ("Md12", "e2", "e2b", "VDDA", 0.6, 3)],
    [("Md9", "e2b", "n2", "VSS", 0.3, 3), ("Md10", "e2b", "n2", "VDDA", 0.6, 3)],
    [("Md13", "f2b", "e2", "VSS", 0.3, 2), ("Md14", "f2b", "e2", "VDDA", 0.6, 2)],
    [("Md15", "f2", "f2b", "VSS", 0.3, 2), ("Md16", "f2", "f2b", "VDDA", 0.6, 2)],
    # phase 2 bottom-plate drivers and reference selects
    [("Ms1", "f2x", "f2", "VSS", 0.6, 0.45), ("Ms2", "f2x", "f2", "VDDA", 1.2, 0.45)],
    [("Ms3", "p2db", "f2", "VSS", 1.5, 0.45), ("Ms4", "p2db", "f2", "VDDA", 3, 0.45)],
    [("Ms5", "p2d", "f2x", "VSS", 1.5, 0.45), ("Ms6", "p2d", "f2x", "VDDA", 3, 0.45)],
    [("Mt1", "selpb", "f2", "wt1", 1.2, 0.45), ("Mt3", "selpb", "f2", "VDDA", 2, 0.45)],
    [("Mt2", "wt1", "dl", "VSS", 1.2, 0.45), ("Mt4", "selpb", "dl", "VDDA", 2, 0.45)],
    [("Mu1", "selnb", "f2", "wu1", 1.2, 0.45), ("Mu3", "selnb", "f2", "VDDA", 2, 0.45)],
    [("Mu2", "wu1", "dlb", "VSS", 1.2, 0.45), ("Mu4", "selnb", "dlb", "VDDA", 2, 0.45)],
    [("Mt5", "selp", "selpb", "VSS", 1, 0.45), ("Mt6", "selp", "selpb", "VDDA", 2, 0.45)],
    [("Mu5", "seln", "selnb", "VSS", 1, 0.45), ("Mu6", "seln", "selnb", "VDDA", 2, 0.45)],
]
# ports taken west as one bus, in the order of the tracks from its north edge
PORTS = ["p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db", "selp", "selpb", "seln", "selnb", "clka", "d", "db"]
# The latch outputs run the whole length to the selects, so they join the bus and stay off the slow nodes.
# An empty track beside each of them keeps the pair from coupling to each other and to p1.
BUS = ["dl", None, "dlb", None] + PORTS

GAP = 0.35  # from the wider device of a column to the next column
TRACK_PITCH = 0.9  # wider than the rules ask, against coupling between the tracks
PORT_PITCH = 0.6
TRACK_WIDTH = 0.3
NMOS_TOP = 1.5  # every nmos ends here, so its stubs to the channel are as short as the widest one's
CHANNEL_Y = 3.0  # lowest track, above the nmos gate contacts
WEST = -3.0
RAIL_LOW = -1.2
BUS_Y = RAIL_LOW - 2.0  # top port track, clear of the VSS rail


def shift(length):
    # The pmos stands east of its nmos, so that neighbouring stubs on one metal stand well apart.
    return 1.5 if length < 1.0 else 0.3 * length


# placement: every device with its x and its row
def place():
    x = 0.0
    placed = []
    for column in COLUMNS:
        nmos, pmos = column
        length = nmos[5]
        placed.append((nmos, x, "n"))
        placed.append((pmos, x + shift(length), "p"))
        x += shift(length) + length + 0.68 + GAP
    return placed, x - GAP


def pins_of(device, x):
    _, drain, gate, source, _, l = device
    return [(drain, x + 0.15, "diffusion"), (source, x + l + 0.53, "diffusion"), (gate, x + 0.34 + l / 2, "gate")]


placed, east = place()
extent = {net: [WEST, WEST + 2.0] for net in PORTS}
for device, x, _ in placed:
    for net, pin_x, _ in pins_of(device, x):
        if net in ("VSS", "VDDA"):
            continue
        low, high = extent.get(net, [pin_x, pin_x])
        extent[net] = [min(low, pin_x), max(high, pin_x)]

# tracks: one each for the bus nets, the others packed from the west
track = {net: index for index, net in enumerate(BUS) if net}
ends = []
for net in sorted((net for net in extent if net not in BUS), key=lambda net: extent[net][0]):
    low, high = extent[net]
    for index, end in enumerate(ends):
        if end + 0.9 <= low:
            ends[index] = high
            track[net] = len(BUS) + index
            break
    else:
        ends.append(high)
        track[net] = len(BUS) + len(ends) - 1
TRACKS = len(BUS) + len(ends)


def track_y(net):
    if track[net] < len(BUS):
        return BUS_Y - PORT_PITCH * track[net]
    return CHANNEL_Y + TRACK_PITCH * (track[net] - len(BUS))


PMOS_Y = CHANNEL_Y + TRACK_PITCH * (TRACKS - len(BUS) - 1) + 1.5
RAIL_HIGH = PMOS_Y + 6.0


def cut(name, x, y):
    box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def metal1_pad(x, y):
    # long enough for the minimum area on the narrowest device
    box("Metal1", x - 0.105, y - 0.25, x + 0.105, y + 0.25)


def stack(x, y):
    # Metal1 to Metal4 in one place, the Metal2 and Metal3 pads stretched to their minimum area
    for name in ("Via1", "Via2", "Via3"):
        cut(name, x, y)
    box("Metal2", x - 0.1, y - 0.375, x + 0.1, y + 0.375)
    box("Metal3", x - 0.1, y - 0.375, x + 0.1, y + 0.375)
    box("Metal4", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def span(y, track):
    return min(y, track) - 0.145, max(y, track) + 0.145


# Diffusions and gates take different metals, nmos diffusions and pmos gates Metal2, the others Metal4,
# so that a device's gate and drain stubs never run side by side on one layer (Miller coupling).
def metal2_stub(net, x, y):
    track = track_y(net)
    cut("Via1", x, y)
    box("Metal2", x - 0.1, span(y, track)[0], x + 0.1, span(y, track)[1])
    cut("Via2", x, track)


def metal4_stub(net, x, y):
    track = track_y(net)
    stack(x, y)
    box("Metal4", x - 0.1, span(y, track)[0], x + 0.1, span(y, track)[1])
    cut("Via3", x, track)


def draw(device, x, kind):
    name, drain, gate, source, w, l = device
    y = NMOS_TOP - w if kind == "n" else PMOS_Y
    leaf.place("nmosHV" if kind == "n" else "pmosHV", x, y, w=f"{w:g}u", l=f"{l:g}u", ng=1)
    middle = x + 0.34 + l / 2
    for net, pin_x, role in pins_of(device, x):
        if role == "diffusion" and net == "VSS":
            box("Metal1", pin_x - 0.08, RAIL_LOW, pin_x + 0.08, y + 0.3)
        elif role == "diffusion" and net == "VDDA":
            box("Metal1", pin_x - 0.08, y + w - 0.3, pin_x + 0.08, RAIL_HIGH - 1.0)
        elif role == "diffusion":
            metal1_pad(pin_x, y + w / 2)
            (metal2_stub if kind == "n" else metal4_stub)(net, pin_x, y + w / 2)

    # gate contact on the channel side
    if kind == "n":
        box("GatPoly", x + 0.34, NMOS_TOP, x + 0.34 + l, NMOS_TOP + 0.52)
        box("Cont", middle - 0.08, NMOS_TOP + 0.29, middle + 0.08, NMOS_TOP + 0.45)
        box("Metal1", middle - 0.13, NMOS_TOP + 0.24, middle + 0.13, NMOS_TOP + 0.84)
        metal4_stub(gate, middle, NMOS_TOP + 0.64)
    else:
        box("GatPoly", x + 0.34, y - 0.52, x + 0.34 + l, y)
        box("Cont", middle - 0.08, y - 0.45, middle + 0.08, y - 0.29)
        box("Metal1", middle - 0.13, y - 0.84, middle + 0.13, y - 0.24)
        metal2_stub(gate, middle, y - 0.64)


for device, x, kind in placed:
    draw(device, x, kind)

# tracks, the ports labelled at the west edge
for net, (low, high) in extent.items():
    y = track_y(net)
    box("Metal3", low - 0.15, y - TRACK_WIDTH / 2, high + 0.15, y + TRACK_WIDTH / 2)
for net in PORTS:
    y = track_y(net)
    leaf.pin("Metal3", net, WEST - 0.15, y - TRACK_WIDTH / 2, WEST + 0.85, y + TRACK_WIDTH / 2)

# wells, thick oxide and the supply rails over their taps
box("ThickGateOx", -1.0, -0.6, east + 1.0, PMOS_Y + 3.7)
box("NWell", -1.0, PMOS_Y - 1.2, east + 1.0, RAIL_HIGH + 0.4)
box("Metal1", -1.0, RAIL_HIGH - 1.5, east + 1.0, RAIL_HIGH)
box("Metal1", -1.0, RAIL_LOW - 1.3, east + 1.0, RAIL_LOW)
x = -0.5
while x < east:
    leaf.place("ntap1", x, RAIL_HIGH - 1.25, w="1u", l="1u")
    leaf.place("ptap1", x, RAIL_LOW - 1.15, w="1u", l="1u")
    x += 4.0
leaf.pin("Metal1", "VDDA", -1.0, RAIL_HIGH - 1.5, 0.0, RAIL_HIGH)
leaf.pin("Metal1", "VSS", -1.0, RAIL_LOW - 1.3, 0.0, RAIL_LOW)

leaf.layout.write(output)
