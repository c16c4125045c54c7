#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing"""
import argparse
import math
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
# the kit's deck also takes nSD:block out of N+ and PWell:block out of the p-well
NSD_BLOCK, PWELL_BLOCK = (7, 21), (46, 21)

PIN_DATATYPE = 25
CIRCLE_POINTS = 256

# (rule, layer, space, wider than, run above), all in um
WIDE_RULES = [("M1.e", (8, 0), 0.22, 0.3, 1.0), ("M1.f", (8, 0), 0.6, 10.0, 10.0)]
for number, layer in [(2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))]:
    WIDE_RULES += [(f"M{number}.e", layer, 0.24, 0.39, 1.0), (f"M{number}.f", layer, 0.6, 10.0, 10.0)]
WIDE_RULES.append(("TM2.bR", (134, 0), 5.0, 5.0, 50.0))


class RuleError(Exception):
    pass


def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}")
    if cell_name:
        if not layout.has_cell(cell_name):
            raise RuleError(f"{path} has no cell {cell_name}")
        top = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells; name one with --cell")
        top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"cell {top.name} in {path} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def circle(radius):
    """Polygon with its corners on the circle, so growing by it never reaches past the radius."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latchup_distance(layout, top):
    """Largest distance in um from any point of N+ outside NWell to the nearest substrate tie.

    The kit's LU.b passes an N+ area as soon as any part of it comes within 20 um of a tie
    (not_interacting with the grown tie). Here the farthest point counts, so a long N+ area that
    reaches a tie only at one end is measured at its other end. N+ and the tie are the kit's
    nactiv and ptap, less the digisub gaps, which the array does not draw.
    """
    activ = region(layout, top, ACTIV)
    p_implant = region(layout, top, PSD)
    outside = db.Region(top.bbox().enlarged(1, 1)) - region(layout, top, NWELL) \
        - region(layout, top, PWELL_BLOCK)
    n_plus = (activ - p_implant - region(layout, top, NSD_BLOCK)) & outside
    ties = activ & p_implant & outside
    if n_plus.is_empty():
        raise RuleError("no N+ active area outside NWell")
    if ties.is_empty():
        raise RuleError("N+ active area outside NWell but no substrate tie")
    print(f"rules: {n_plus.count()} N+ areas, {ties.count()} substrate ties")

    # Bisect on the growth that just covers every N+ area, to one database unit.
    box = n_plus.bbox() + ties.bbox()
    low, high = 0, box.width() + box.height()
    while high - low > 1:
        middle = (low + high) // 2
        if (n_plus - ties.minkowski_sum(circle(middle))).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu


def wide_space(layout, top):
    """Violations of each wide-line spacing rule, as merged markers of facing edges."""
    counts = {}
    wide_areas = {}
    for rule, layer, space, width, run in WIDE_RULES:
        metal = region(layout, top, layer)
        if metal.is_empty():
            counts[rule], wide_areas[rule] = 0, 0
            continue
        half, gap, length = (round(value / layout.dbu) for value in (width / 2, space, run))
        wide = metal.sized(-half).sized(half)
        beside_wide = metal.separation_check(wide, gap, False, db.Region.Projection, None, length + 1, None)
        # Two wide lines shield each other in the check above, since each is its own wide part,
        # so a space check of the wide parts alone finds their pairs.
        between_wide = wide.space_check(gap, False, db.Region.Projection, None, length + 1, None)
        markers = beside_wide.polygons() + between_wide.polygons()
        markers.merge()
        counts[rule], wide_areas[rule] = markers.count(), wide.count()
    return counts, wide_areas


def port_labels(layout, top):
    """Names of the text labels on the metal pin layers of the top cell."""
    names = set()
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        if info.datatype != PIN_DATATYPE:
            continue
        for shape in top.shapes(layer_index).each():
            if shape.is_text():
                names.add(shape.text_string)
    return names


def netlist_ports(path, cell_name):
    """Ports of the subcircuit cell_name in a SPICE netlist, with continuation lines joined."""
    try:
        text = open(path).read()
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error}")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell_name.lower():
            return {word for word in words[2:] if "=" not in word}
    raise RuleError(f"{path} has no subcircuit {cell_name}")


def check_ports(layout, top, netlist):
    """Fail unless the layout's port labels are exactly the ports of the netlist that is judged."""
    labels, ports = port_labels(layout, top), netlist_ports(netlist, top.name)
    if labels != ports:
        missing, extra = sorted(ports - labels), sorted(labels - ports)
        raise RuleError(f"port labels differ from {netlist}: missing {missing[:5]}, extra {extra[:5]}")
    print(f"rules: {len(labels)} port labels match the ports of {top.name} in {netlist}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--netlist", default=None, help="netlist whose subcircuit must have the layout's ports")
    arguments = parser.parse_args()

    try:
        print(f"rules: reading {arguments.gds}")
        layout, top = load(arguments.gds, arguments.cell)
        if arguments.netlist:
            check_ports(layout, top, arguments.netlist)
        print(f"rules: cell {top.name}, LU.b tie distance")
        distance = latchup_distance(layout, top)
        print("rules: wide-metal spacing")
        counts, wide_areas = wide_space(layout, top)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 1

    for rule, count in counts.items():
        print(f"rules: {rule} {count} violations beside {wide_areas[rule]} wide areas")
    print(f"lub_max_distance_um = {distance:.3f}")
    print(f"wide_space_violations = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
