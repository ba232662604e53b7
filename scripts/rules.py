#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import klayout.db as db

# sg13g2 layer map
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
# metals and cuts from Metal1 up, in stacking order
STACK = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
         (125, 0), (126, 0), (133, 0), (134, 0)]
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# LU.b, SG13G2 Layout Rules 7.2 Latch-up
LUB_MAX_UM = 20.0

# (layer, class, rule, width above, run above, space) in um, SG13G2 Layout
# Rules 5.16 Metal1, 5.17 Metaln and 5.25 TopMetal2
WIDE_RULES = [
    ("metal1", "wide", "M1.e", 0.3, 1.0, 0.22),
    ("metal1", "very_wide", "M1.f", 10.0, 10.0, 0.6),
    ("metal2", "wide", "M2.e", 0.39, 1.0, 0.24),
    ("metal2", "very_wide", "M2.f", 10.0, 10.0, 0.6),
    ("metal3", "wide", "M3.e", 0.39, 1.0, 0.24),
    ("metal3", "very_wide", "M3.f", 10.0, 10.0, 0.6),
    ("metal4", "wide", "M4.e", 0.39, 1.0, 0.24),
    ("metal4", "very_wide", "M4.f", 10.0, 10.0, 0.6),
    ("metal5", "wide", "M5.e", 0.39, 1.0, 0.24),
    ("metal5", "very_wide", "M5.f", 10.0, 10.0, 0.6),
    ("topmetal2", "wide", "TM2.bR", 5.0, 50.0, 5.0),
]

# NW.b1, SG13G2 Layout Rules 5.2 NWell: space between wells on different nets
NW_B1_UM = 1.8

# spaces up to this multiple of the limit count towards the smallest space
SEARCH_FACTOR = 4

CIRCLE_POINTS = 128
MARKERS_SHOWN = 10
USAGE = "usage: rules.py LAYOUT.gds [LAYOUT.gds ...]"


class LayoutError(Exception):
    pass


def load_top(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({error})") from None

    tops = layout.top_cells()
    named = [cell for cell in tops if cell.name == path.stem]
    if named:
        return layout, named[0]
    if len(tops) == 1:
        return layout, tops[0]
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    names = ", ".join(cell.name for cell in tops)
    raise LayoutError(f"{path}: top cells {names} and none named {path.stem}")


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def latchup_regions(layout, cell):
    # N+ active and substrate ties as the kit's deck derives them
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    pwell = (db.Region(cell.bbox())
             - region(layout, cell, PWELL_BLOCK)
             - region(layout, cell, NWELL))
    nplus = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    return nplus, ties


def circle(radius):
    # inscribed polygon, so every covered point lies within the radius
    step = 2 * math.pi / CIRCLE_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)),
                                round(radius * math.sin(k * step)))
                       for k in range(CIRCLE_POINTS)])


def uncovered(nplus, ties, radius):
    return nplus - ties.minkowski_sum(circle(radius))


def farthest_from_tie(nplus, ties):
    # The kit's deck only asks that each N+ area touch the grown ties.
    # Bisect on the radius instead, so that every part of the area counts.
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return low, high


def wide_pairs(layout, cell, layer, width, run, window):
    metal = region(layout, cell, METALS[layer])
    lines = metal - region(layout, cell, IND) if layer == "topmetal2" else metal
    half = width // 2
    wide = lines.sized(-half).sized(half)

    # Shielding stays off. With it, the edges that a wide line shares with its
    # own metal hide a neighbouring wide line, as in the kit's deck.
    return metal.separation_check(wide, window, False, db.Region.Projection,
                                  None, run + 1, None, False)


def well_nets(layout, cell):
    """Merged NWell of each net, and the count of nets whose wells have no N+ tap.

    The kit's deck joins wells through the devices' diffusion as well, so in a real circuit wells on two
    supplies become one net and NW.b1 never fires there. Here a well takes only its taps' net, and a well
    without a tap is a net of its own.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(spec):
        index = layout.find_layer(*spec)
        return l2n.make_layer(index if index is not None else layout.layer(*spec))

    nwell = layer(NWELL)
    taps = (layer(ACTIV) - layer(PSD)) & nwell
    l2n.register(taps, "ntap")
    chain = [nwell, taps, layer(CONT)] + [layer(spec) for spec in STACK]
    for item in chain:
        l2n.connect(item)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    nets, untapped = [], 0
    circuit = l2n.netlist().circuit_by_name(cell.name)
    for net in circuit.each_net():
        wells = l2n.shapes_of_net(net, nwell, True)
        if wells.is_empty():
            continue
        nets.append(wells.merged())
        if l2n.shapes_of_net(net, taps, True).is_empty():
            untapped += 1
    return nets, untapped


def different_net_wells(nets, window):
    pairs = db.EdgePairs()
    for index, first in enumerate(nets):
        for second in nets[index + 1:]:
            pairs += first.separation_check(second, window, False, db.Region.Euclidian)
    return pairs


def measure(path):
    layout, cell = load_top(path)
    dbu = layout.dbu
    name = Path(path).stem
    figures = []
    failed = False

    def units(um):
        return round(um / dbu)

    # LU.b
    nplus, ties = latchup_regions(layout, cell)
    if nplus.is_empty():
        raise LayoutError(f"{path}: no N+ active outside NWell, LU.b not measured")
    if ties.is_empty():
        raise LayoutError(f"{path}: N+ active but no substrate tie (LU.b)")
    low, high = farthest_from_tie(nplus, ties)
    figures.append(("lub_max_um", high * dbu))
    if high > units(LUB_MAX_UM):
        failed = True
        spot = uncovered(nplus, ties, low).bbox().center()
        print(f"{name}: LU.b N+ active at ({spot.x * dbu:.3f}, {spot.y * dbu:.3f}) "
              f"is {high * dbu:.3f} um from a substrate tie", file=sys.stderr)

    # wide-metal spacing
    if all(region(layout, cell, layer).is_empty() for layer in METALS.values()):
        raise LayoutError(f"{path}: no metal on any layer, wide spacing not measured")
    total = 0
    for layer, label, rule, width, run, space in WIDE_RULES:
        limit = units(space)
        pairs = wide_pairs(layout, cell, layer, units(width), units(run),
                           SEARCH_FACTOR * limit)
        if pairs.is_empty():
            print(f"{name}: {rule} no space under {SEARCH_FACTOR * space:g} um "
                  f"beside a {layer} line wider than {width:g} um", file=sys.stderr)
        else:
            smallest = min(pair.distance() for pair in pairs.each())
            figures.append((f"{layer}_{label}_space_min_um", smallest * dbu))

        markers = pairs.with_distance(0, limit, False).polygons().merged()
        figures.append((f"{layer}_{label}_violations", markers.count()))
        total += markers.count()
        for marker in list(markers.each())[:MARKERS_SHOWN]:
            spot = marker.bbox().center()
            print(f"{name}: {rule} space under {space:g} um at "
                  f"({spot.x * dbu:.3f}, {spot.y * dbu:.3f})", file=sys.stderr)
    figures.append(("wide_space_violations", total))
    failed = failed or total > 0

    # NW.b1
    nets, untapped = well_nets(layout, cell)
    limit = units(NW_B1_UM)
    pairs = different_net_wells(nets, SEARCH_FACTOR * limit)
    if pairs.is_empty():
        print(f"{name}: NW.b1 no wells on different nets within {SEARCH_FACTOR * NW_B1_UM:g} um", file=sys.stderr)
    else:
        figures.append(("nwell_space_min_um", min(pair.distance() for pair in pairs.each()) * dbu))
    markers = pairs.with_distance(0, limit, False)
    figures.append(("nwell_nets", len(nets)))
    figures.append(("nwell_untapped", untapped))
    figures.append(("nw_b1_violations", markers.count()))
    failed = failed or markers.count() > 0
    for marker in list(markers.each())[:MARKERS_SHOWN]:
        spot = marker.bbox().center()
        print(f"{name}: NW.b1 wells on different nets {marker.distance() * dbu:.3f} um apart at "
              f"({spot.x * dbu:.3f}, {spot.y * dbu:.3f})", file=sys.stderr)

    return [(f"{name}.{figure}", value) for figure, value in figures], failed


def main(paths):
    if not paths:
        print(USAGE, file=sys.stderr)
        return 2

    status = 0
    for path in paths:
        try:
            figures, failed = measure(path)
        except LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 2
            continue
        for figure, value in figures:
            text = f"{value:.3f}" if isinstance(value, float) else str(value)
            print(f"{figure} = {text}")
        if failed:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
