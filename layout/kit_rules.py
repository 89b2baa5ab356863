#!/usr/bin/env python3
# SG13G2 latch-up and wide-line spacing check

import argparse
import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np
import klayout.db as db

KIT = "ihp-sg13g2"
LAYER_NAMES = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "digisub": "DigiSub.drawing",
    "ind": "IND.drawing",
    "Metal1": "Metal1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal3": "Metal3.drawing",
    "Metal4": "Metal4.drawing",
    "Metal5": "Metal5.drawing",
    "TopMetal2": "TopMetal2.drawing",
}
RULE_KEYS = ("LU_b", "M1_e", "M1_e_w", "M1_e_cr", "M1_f", "M1_f_w", "M1_f_cr",
             "Mn_e", "Mn_e_w", "Mn_e_cr", "Mn_f", "Mn_f_w", "Mn_f_cr",
             "TM2_bR", "TM2_bR_w", "TM2_bR_cr")
CIRCLE_POINTS = 512


class MeasureError(Exception):
    pass


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    return Path(root, KIT, "libs.tech", "klayout", *parts)


# Layer numbers
def read_layer_map(path):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise MeasureError(f"cannot read the layer map {path}: {error}")
    sources = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            sources[name.strip()] = source.strip()
    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in sources:
            raise MeasureError(f"the layer map {path} has no {name}")
        try:
            layer, datatype = sources[name].split("@")[0].split("/")
            layers[key] = (int(layer), int(datatype))
        except ValueError:
            raise MeasureError(f"the layer map {path} gives {name} as '{sources[name]}'")
    return layers


# Rule values
def read_rule_values(path):
    try:
        rules = json.loads(Path(path).read_text())["drc_rules"]
        values = {key: float(rules[key]) for key in RULE_KEYS}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"cannot read the rule values in {path}: {error!r}")
    return values


def read_layout(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head != b"\x00\x06\x00\x02":
        raise MeasureError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise MeasureError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise MeasureError(f"{path} needs --cell, its top cells are: {names}")
        cell = tops[0]
    if cell.bbox().empty():
        raise MeasureError(f"cell {cell.name} in {path} is empty")
    return layout, cell


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# Substrate ties
def check_latchup(layout, cell, layers, limit_um):
    def get(key):
        return flat_region(layout, cell, layers[key])

    # Derive N+ and ptap as in the kit deck
    chip = db.Region(cell.bbox())
    digisub = get("digisub")
    digisub_gap = digisub - digisub.sized(-1)
    pwell = chip - get("pwell_block") - get("nwell") - digisub_gap
    activ, psd = get("activ"), get("psd")
    nactiv = activ - (psd + get("nsd_block"))
    ptap = (activ & psd & pwell).merged()
    nact_fet = (nactiv & pwell).merged()

    # Grow the ties by the limit and keep what they miss
    limit = round(limit_um / layout.dbu)
    uncovered = nact_fet - grow(ptap, limit)

    # Find the worst point of each missed part
    tie_edges = np.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y]
                          for edge in ptap.edges().each()], dtype=float).reshape(-1, 4)
    violations = []
    for piece in uncovered.each():
        x, y, distance = farthest_point(db.Region(piece), ptap, tie_edges, limit)
        violations.append((x * layout.dbu, y * layout.dbu, distance * layout.dbu))
    violations.sort()
    return violations, nact_fet.count(), ptap.count()


def grow(region, radius):
    # Round the circle's vertices toward its centre, so the grown region never reaches
    # beyond the radius. A point up to 2 nm inside the limit can be flagged, none outside.
    if region.is_empty():
        return db.Region()
    circle = db.Polygon([
        db.Point(int(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 int(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)])
    return region.minkowski_sum(circle).merged()


def farthest_point(piece, ptap, tie_edges, limit):
    box = piece.bbox()
    if len(tie_edges) == 0:
        return box.center().x, box.center().y, math.inf

    # Bound the distance by the farthest corner plus the part's size
    corners = np.array([[point.x, point.y] for polygon in piece.each()
                        for point in polygon.each_point_hull()], dtype=float)
    upper = int(math.ceil(distance_to_edges(corners, tie_edges).max()
                          + math.hypot(box.width(), box.height()))) + 4
    near = ptap.interacting(db.Region(box.enlarged(upper, upper)))
    if not (piece - grow(near, upper)).is_empty():
        raise MeasureError(f"LU.b distance search failed near {box}")

    # Bisect the reach of the ties
    lower, rest = limit, piece
    while upper - lower > 1:
        middle = (lower + upper) // 2
        missed = piece - grow(near, middle)
        if missed.is_empty():
            upper = middle
        else:
            lower, rest = middle, missed
    center = rest.bbox().center()
    return center.x, center.y, upper


def distance_to_edges(points, edges):
    start, end = edges[:, 0:2], edges[:, 2:4]
    direction = end - start
    length2 = np.maximum((direction ** 2).sum(axis=1), 1e-30)
    best = np.full(len(points), np.inf)
    for index, point in enumerate(points):
        t = np.clip(((point - start) * direction).sum(axis=1) / length2, 0.0, 1.0)
        nearest = start + t[:, None] * direction
        best[index] = np.sqrt(((point - nearest) ** 2).sum(axis=1)).min()
    return best


# Wide-line spacing
def check_wide_space(metal, wide_source, space_um, width_um, run_um, dbu):
    space = round(space_um / dbu)
    half_width = round(width_um / 2 / dbu)
    run = round((run_um + 0.001) / dbu)

    # Take the wide parts as the kit deck does, so a line of exactly the width is not wide
    wide = wide_source.sized(-half_width).sized(half_width)

    # Check every line against the wide parts, then the wide parts against each other
    # The kit deck's shielded metal-to-wide check misses two wide lines facing each
    # other (the wide copy of a line shields its own edge), so the second check adds them.
    pairs = metal.separation_check(wide, space, False, db.Metrics.Euclidian, None, run, None)
    pairs += wide.space_check(space, False, db.Metrics.Euclidian, None, run, None)

    # Merge the markers of one place and keep its smallest space
    shapes = []
    for pair in pairs.each():
        shape = pair.polygon(0)
        if shape.area() == 0:
            shape = db.Polygon(pair.bbox().enlarged(1, 1))
        shapes.append((shape, pair.distance()))
    markers = db.Region([shape for shape, _ in shapes]).merged()
    violations = []
    for marker in markers.each():
        box = marker.bbox()
        marker_region = db.Region(marker)
        inside = [distance for shape, distance in shapes
                  if box.overlaps(shape.bbox())
                  and not marker_region.interacting(db.Region(shape)).is_empty()]
        if not inside:
            raise MeasureError(f"a marker at {box} has no edge pair")
        violations.append((box.center().x * dbu, box.center().y * dbu, min(inside) * dbu))
    violations.sort()
    return violations


def wide_rules(values):
    rules = [("M1.e", "Metal1", values["M1_e"], values["M1_e_w"], values["M1_e_cr"]),
             ("M1.f", "Metal1", values["M1_f"], values["M1_f_w"], values["M1_f_cr"])]
    for number in range(2, 6):
        rules.append((f"M{number}.e", f"Metal{number}",
                      values["Mn_e"], values["Mn_e_w"], values["Mn_e_cr"]))
        rules.append((f"M{number}.f", f"Metal{number}",
                      values["Mn_f"], values["Mn_f_w"], values["Mn_f_cr"]))
    rules.append(("TM2.bR", "TopMetal2", values["TM2_bR"], values["TM2_bR_w"], values["TM2_bR_cr"]))
    return rules


def counted(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def measure(args):
    layers = read_layer_map(args.layers or kit_file("tech", "sg13g2.lyp"))
    values = read_rule_values(kit_file("tech", "drc", "rule_decks", "sg13g2_tech_default.json"))
    layout, cell = read_layout(args.gds, args.cell)
    print(f"reading {args.gds}, cell {cell.name}", flush=True)

    # LU.b
    limit = values["LU_b"]
    violations, nplus_count, tie_count = check_latchup(layout, cell, layers, limit)
    for x, y, distance in violations:
        shown = f"{distance:.3f}" if math.isfinite(distance) else "none"
        print(f"LU.b Activ x={x:.3f} y={y:.3f} distance={shown} limit={limit:g}")
    print(f"LU.b: {counted(len(violations), 'violation')} "
          f"({counted(nplus_count, 'N+ area')}, {counted(tie_count, 'substrate tie')})", flush=True)
    lub_count = len(violations)

    # Wide-line spacing
    wide_count = 0
    for rule, layer, space, width, run in wide_rules(values):
        metal = flat_region(layout, cell, layers[layer])
        wide_source = metal
        if rule == "TM2.bR":
            wide_source = metal - flat_region(layout, cell, layers["ind"])
        violations = check_wide_space(metal, wide_source, space, width, run, layout.dbu)
        for x, y, measured in violations:
            print(f"{rule} {layer} x={x:.3f} y={y:.3f} space={measured:.3f} limit={space:g}")
        print(f"{rule}: {counted(len(violations), 'violation')} "
              f"({counted(metal.merged().count(), layer + ' polygon')}, "
              f"width > {width:g} um, run > {run:g} um)", flush=True)
        wide_count += len(violations)

    print(f"lub_violations = {lub_count}")
    print(f"wide_space_violations = {wide_count}")
    print(f"kit_rule_violations = {lub_count + wide_count}")


def main():
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-line spacing rules of SG13G2.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check, by default the single top cell")
    parser.add_argument("--layers", help="KLayout layer properties file, by default the kit's")
    args = parser.parse_args()
    try:
        measure(args)
    except MeasureError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
