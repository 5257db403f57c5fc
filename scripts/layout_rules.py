#!/usr/bin/env python3
# Latch-up tie distance and wide-metal spacing

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
TOP_METAL2 = (134, 0)

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 64

# Wide-line spacing: (layers, wider than, run above, least space), all in um
SPACING = [
    ("m1_wide", ["Metal1"], 0.3, 1.0, 0.22),
    ("mx_wide", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("m15_very_wide", list(METALS), 10.0, 10.0, 0.6),
]
TOP_METAL2_RULE = ("tm2_wide", 5.0, 50.0, 5.0)


class RuleError(Exception):
    pass


def log(message):
    print(f"layout_rules: {message}", file=sys.stderr)


def load(path, cell_name):
    if not Path(path).is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read ({error})") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    log(f"read {path}, cell {cell.name}, {layout.dbu} um per unit")
    return layout, cell


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def units(layout, microns):
    return int(round(microns / layout.dbu))


def disc(layout, radius_um):
    # Inscribed polygon, so every point of it lies within the radius
    radius = radius_um / layout.dbu
    points = [db.Point(int(math.floor(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS))),
                       int(math.floor(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latchup(layout, cell):
    activ = region(layout, cell, ACTIV)
    nwell = region(layout, cell, NWELL)
    psd = region(layout, cell, PSD)
    contact = region(layout, cell, CONT)
    outside = activ - nwell
    n_plus = outside - psd - region(layout, cell, NSD_BLOCK)
    ties = (outside & psd).interacting(contact)
    log(f"LU.b: {n_plus.count()} N+ areas outside the wells, {ties.count()} contacted substrate ties")
    if n_plus.is_empty():
        return 0, 0.0
    reach = ties.minkowski_sum(disc(layout, TIE_REACH_UM)) if not ties.is_empty() else db.Region()
    far = n_plus - reach
    area = far.area() * layout.dbu ** 2
    for polygon in list(far.each())[:5]:
        box = polygon.bbox()
        log(f"LU.b: N+ beyond {TIE_REACH_UM:g} um of a tie at ({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f})")
    return far.count(), area


def wide_spacing(layout, metal, wider, run, space):
    # Parts of the metal wider than the threshold, and edge pairs closer than
    # the space over a parallel run above the given length
    half = units(layout, wider) // 2 + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0
    wide_edges = metal.edges() & wide.edges()
    pairs = wide_edges.separation_check(metal.edges(), units(layout, space), False, db.Metrics.Projection,
                                        None, units(layout, run) + 1, None)
    return pairs.count()


def measure(layout, cell):
    figures = []
    count, area = latchup(layout, cell)
    figures += [("lu_b_violations", count), ("lu_b_far_area_um2", round(area, 4))]
    for name, layers, wider, run, space in SPACING:
        total = 0
        for layer in layers:
            found = wide_spacing(layout, region(layout, cell, METALS[layer]), wider, run, space)
            log(f"{name}: {layer}, {found} spaces under {space:g} um beside lines wider than {wider:g} um")
            total += found
        figures.append((f"{name}_violations", total))
    name, wider, run, space = TOP_METAL2_RULE
    found = wide_spacing(layout, region(layout, cell, TOP_METAL2), wider, run, space)
    log(f"{name}: TopMetal2, {found} spaces under {space:g} um beside lines wider than {wider:g} um")
    figures.append((f"{name}_violations", found))
    return figures


def main():
    parser = argparse.ArgumentParser(description="Latch-up tie distance (LU.b) and wide-metal spacing on a GDS")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--cell", help="cell to check, default the only top cell")
    arguments = parser.parse_args()
    try:
        layout, cell = load(arguments.gds, arguments.cell)
        figures = measure(layout, cell)
    except RuleError as error:
        log(f"error: {error}")
        sys.exit(2)
    for name, value in figures:
        print(f"{name} = {value}")
    failed = [name for name, value in figures if value != 0]
    if failed:
        log(f"failed: {', '.join(failed)}")
        sys.exit(1)
    log("every rule met")


if __name__ == "__main__":
    main()
