"""Two layout rules of SG13G2 measured on a drawn GDS: LU.b and the wide-metal spacing."""

import argparse
import math
import os
import sys

import klayout.db as db

from borvga.measure import MeasureError

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH_UM = 20.0

# layer, width above which a line is wide, parallel run above which the space applies, space
WIDE_METAL_RULES = [
    ("Metal1", (8, 0), 0.30, 1.0, 0.22),
    ("Metal1", (8, 0), 10.0, 10.0, 0.60),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal2", (10, 0), 10.0, 10.0, 0.60),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 10.0, 10.0, 0.60),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 10.0, 10.0, 0.60),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 10.0, 10.0, 0.60),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.00),
]


# LAYOUT

def read_layout(path, cell_name=None):
    """The GDS's top cell (or the named one), flattened: (layout, cell)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise MeasureError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise MeasureError(f"{path}: {len(tops)} top cells, one expected")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def microns(layout, value):
    return int(round(value / layout.dbu))


# LU.B

def disk(radius):
    """A 64-gon with its corners on the circle, so it lies inside the disk."""
    corners = [db.Point(int(round(radius * math.cos(2 * math.pi * k / 64))),
                        int(round(radius * math.sin(2 * math.pi * k / 64)))) for k in range(64)]
    return db.Polygon(corners)


def tie_distance(layout, cell):
    """Largest distance in um from any part of N+ Activ outside a well to a contacted substrate tie.

    N+ Activ is Activ without pSD or an nSD block, the well-free area is outside NWell and
    PWell blocks, and a tie is pSD Activ there that holds a contact. The distance is found by
    growing the ties with inscribed 64-gons, so it is never read short, to within 0.05 um.
    """
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise MeasureError("the layout has no Activ")
    psd = region(layout, cell, PSD)
    outside_well = db.Region(cell.bbox().enlarged(microns(layout, 30), microns(layout, 30)))
    outside_well -= region(layout, cell, NWELL)
    outside_well -= region(layout, cell, PWELL_BLOCK)
    n_active = (activ - psd - region(layout, cell, NSD_BLOCK)) & outside_well
    if n_active.is_empty():
        return 0.0
    ties = ((activ & psd) & outside_well).interacting(region(layout, cell, CONT))
    if ties.is_empty():
        return math.inf
    reach = cell.bbox().width() + cell.bbox().height()

    def covered(distance):
        grown = ties.minkowski_sum(disk(distance)) if distance > 0 else ties
        return (n_active - grown).is_empty()

    if not covered(reach):
        return math.inf
    low, high = 0, reach
    step = microns(layout, 0.05)
    while high - low > step:
        middle = (low + high) // 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return high * layout.dbu


# WIDE-METAL SPACING

def wide_metal_spacing(layout, cell, rule):
    """Violations of one wide-metal rule, as (count, least space in um or None).

    A line is wide where it is wider than the rule's width. A violation is a pair of facing
    edges closer than the space whose parallel run exceeds the rule's run, at least one of them
    on a wide line.
    """
    _, layer, width, run, space = rule
    metal = region(layout, cell, layer)
    if metal.is_empty():
        return None
    half = microns(layout, width / 2) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, None
    wide_edges = metal.edges() & wide.edges()
    pairs = metal.space_check(microns(layout, space), whole_edges=False, metrics=db.Metrics.Euclidian,
                              min_projection=microns(layout, run) + 1)
    count = 0
    least = None
    for pair in pairs.each():
        sides = db.Edges([pair.first, pair.second])
        if (sides & wide_edges).is_empty():
            continue
        count += 1
        distance = pair.distance() * layout.dbu
        least = distance if least is None else min(least, distance)
    return count, least


# REPORT

def measure(path, cell_name=None):
    layout, cell = read_layout(path, cell_name)
    return measure_cell(layout, cell, path)


def measure_cell(layout, cell, path):
    if region(layout, cell, WIDE_METAL_RULES[0][1]).is_empty():
        raise MeasureError(f"{path}: the layout has no Metal1")
    lines = []
    distance = tie_distance(layout, cell)
    if math.isinf(distance):
        raise MeasureError("N+ Activ outside a well has no contacted substrate tie in reach")
    lines.append(("lu_b_max_um", distance))
    total = 0
    for rule in WIDE_METAL_RULES:
        name, _, width, run, space = rule
        result = wide_metal_spacing(layout, cell, rule)
        label = f"{name.lower()}_w{width:g}"
        if result is None:
            lines.append((f"# {label}: not drawn", None))
            continue
        count, least = result
        total += count
        lines.append((f"{label}_violations", count))
        if least is not None:
            lines.append((f"{label}_least_space_um", least))
    lines.append(("wide_metal_violations", total))
    return lines


def check_netlist(path, cell_name):
    """The netlist extracted for this run must hold the drawn cell, so that the figures are its own."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read the netlist {path}: {error}")
    names = {line.split()[1].lower() for line in text.splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1}
    if cell_name.lower() not in names:
        raise MeasureError(f"the netlist {path} holds no subcircuit {cell_name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="borvga.rules")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--netlist", help="netlist of the run, which must hold the measured cell")
    args = parser.parse_args(argv)
    try:
        layout, cell = read_layout(args.gds, args.cell)
        if args.netlist:
            check_netlist(args.netlist, cell.name)
        for name, value in measure_cell(layout, cell, args.gds):
            print(name if value is None else f"{name} = {value:.6g}")
    except MeasureError as error:
        print(f"borvga.rules: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
