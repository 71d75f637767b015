#!/usr/bin/env python3
"""Our own measurement of two IHP SG13G2 rules on a GDS: the substrate-tie distance
(LU.b) and the space beside wide metal lines."""

import argparse
import math
import os
import sys

import klayout.db as db

# GDS layer numbers of the kit (layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

TIE_DISTANCE_UM = 20.0

# layer: [(wider than, parallel run above, space at least), ...], in um
WIDE_SPACE = {
    "Metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    "Metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "TopMetal2": [(5.0, 50.0, 5.0)],
}

# a circle of this many sides, drawn inside the true circle, so the test never passes
# a point that lies beyond the distance
CIRCLE_SIDES = 64


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: not readable as a layout ({error})")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def disk(radius):
    # polygon inscribed in the circle of the given radius (in database units)
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def tie_violations(layout, cell, distance_um=TIE_DISTANCE_UM):
    """Parts of N+ active outside the wells that lie farther than the distance from
    every substrate tie (P+ active outside the wells)."""
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return db.Region(), nplus, ties
    if ties.is_empty():
        return nplus, nplus, ties
    reach = ties.minkowski_sum(disk(distance_um / dbu))
    reach.merge()
    return nplus - reach, nplus, ties


def wide_space_violations(layout, cell, name):
    """Edge pairs closer than the wide-line space, where one edge belongs to a line wider
    than the bound and the two run side by side for longer than the bound."""
    dbu = layout.dbu
    metal = region(layout, cell, METALS[name])
    found = []
    for width, run, space in WIDE_SPACE[name]:
        half = round(width / dbu / 2) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        near = wide.sized(1)
        pairs = metal.space_check(round(space / dbu), metrics=db.Metrics.Projection,
                                  min_projection=round(run / dbu) + 1)
        for pair in pairs.each():
            if any(near.interacting(db.Region(db.Box(edge.p1, edge.p2).enlarged(1, 1))).count()
                   for edge in (pair.first, pair.second)):
                found.append((width, run, space, pair))
    return found


def drawn_layers(layout, cell):
    """(layer, datatype) of every layer with shapes under the cell."""
    found = set()
    for index in layout.layer_indexes():
        if not cell.begin_shapes_rec(index).at_end():
            info = layout.get_info(index)
            found.add((info.layer, info.datatype))
    return found


def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    dbu = layout.dbu
    lines = []
    failures = 0

    # An empty region measures clean, so a layout with nothing to measure fails
    drawn = drawn_layers(layout, cell)
    known = {ACTIV, PSD, NWELL} | set(METALS.values())
    missing = []
    if ACTIV not in drawn:
        missing.append("no Activ")
    if not any(layer in drawn for layer in METALS.values()):
        missing.append("no metal")
    for reason in missing:
        lines.append(f"empty layout: {reason} in {cell.name}")
        failures += 1
    numbers = {layer for layer, _ in known}
    other = sorted(item for item in drawn - known if item[0] in numbers)
    if other:
        lines.append("other datatypes of measured layers: " + ", ".join(f"{layer}/{datatype}" for layer, datatype in other))

    far, nplus, ties = tie_violations(layout, cell)
    lines.append(f"LU.b: {nplus.count()} N+ areas outside wells, {ties.count()} substrate ties")
    if ties.is_empty():
        lines.append(f"LU.b miss: no substrate tie in {cell.name}")
        failures += 1
    for polygon in far.each():
        box = polygon.bbox()
        lines.append(f"LU.b miss: N+ farther than {TIE_DISTANCE_UM:g} um from a tie in "
                     f"({box.left * dbu:.2f}, {box.bottom * dbu:.2f}) to ({box.right * dbu:.2f}, {box.top * dbu:.2f})")
        failures += 1

    for name in WIDE_SPACE:
        pairs = wide_space_violations(layout, cell, name)
        for width, run, space, pair in pairs:
            box = pair.bbox()
            lines.append(f"{name} wide space miss: {pair.distance() * dbu:.3f} um < {space:g} um beside a line "
                         f"over {width:g} um wide, run over {run:g} um, at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f})")
            failures += 1
        lines.append(f"{name}: {len(pairs)} wide-space misses")
    return failures, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        failures, lines = check(args.gds, args.cell)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    print(f"layout_rules {os.path.basename(args.gds)}: {'FAIL' if failures else 'PASS'}, {failures} misses")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
