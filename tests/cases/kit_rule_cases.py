#!/usr/bin/env python3
# GDS cases for the kit rule check

import sys
from pathlib import Path

import klayout.db as db

DBU = 0.001
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal3": (30, 0),
    "TopMetal2": (134, 0),
}


# Substrate tie, activ under pSD
def tie(x0, y0, x1, y1):
    return [("Activ", (x0, y0, x1, y1)), ("pSD", (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1))]


def nplus(x0, y0, x1, y1):
    return [("Activ", (x0, y0, x1, y1))]


# Wide line on the left of a second line that ends at x = 0
def line_pair(layer, wide_width, space, run, other_width):
    left = other_width + space
    return [(layer, (-left - wide_width, 0.0, -left, run + 2.0)),
            (layer, (-other_width, 1.0, 0.0, 1.0 + run))]


# Two lines of one length side by side
def aligned_pair(layer, width, space, run):
    return [(layer, (-2 * width - space, 0.0, -width - space, run)), (layer, (-width, 0.0, 0.0, run))]


def mirror(shapes):
    return [(layer, (-x1, y0, -x0, y1)) for layer, (x0, y0, x1, y1) in shapes]


def marker(space, run, other_width):
    return (-other_width - space / 2, 1.0 + run / 2, space)


# Name: (boxes in um, expected violations by rule as x, y and value)
# A rule that a case does not list must report no violation.
CASES = {}

# LU.b along an axis
CASES["lub_axis_pass"] = (tie(-1, 0, 0, 1) + nplus(10, 0, 19.9, 1), {})
CASES["lub_axis_limit"] = (tie(-1, 0, 0, 1) + nplus(10, 0, 20.0, 1), {})
CASES["lub_axis_fail"] = (tie(-1, 0, 0, 1) + nplus(10, 0, 20.1, 1),
                          {"LU.b": [(20.1, 0.5, 20.1)]})
CASES["lub_axis_fail_mirror"] = (tie(0, 0, 1, 1) + nplus(-20.1, 0, -10, 1),
                                 {"LU.b": [(-20.1, 0.5, 20.1)]})

# LU.b on a diagonal, 3-4-5 and 45 degrees from the tie's corner
CASES["lub_diagonal_pass"] = (tie(-1, -1, 0, 0) + nplus(11.44, 15.42, 11.94, 15.92), {})
CASES["lub_diagonal_fail"] = (tie(-1, -1, 0, 0) + nplus(11.56, 15.58, 12.06, 16.08),
                              {"LU.b": [(12.06, 16.08, 20.1)]})
CASES["lub_diagonal45_pass"] = (tie(-1, -1, 0, 0) + nplus(13.57, 13.57, 14.07, 14.07), {})
CASES["lub_diagonal45_fail"] = (tie(-1, -1, 0, 0) + nplus(13.715, 13.715, 14.215, 14.215),
                                {"LU.b": [(14.215, 14.215, 20.103)]})

# LU.b on every part of an N+ area
CASES["lub_long_strip"] = (tie(-1, 0, 0, 1) + nplus(5, 0, 25, 1), {"LU.b": [(25.0, 0.5, 25.0)]})
CASES["lub_between_ties"] = (tie(-1, 0, 0, 1) + tie(40.3, 0, 41.3, 1) + nplus(1, 0, 39.3, 1),
                             {"LU.b": [(20.15, 0.5, 20.15)]})
CASES["lub_two_areas"] = (tie(-1, 0, 0, 1) + nplus(10, 0, 20.4, 1) + nplus(-21.2, 0, -10, 1),
                          {"LU.b": [(-21.2, 0.5, 20.2), (20.4, 0.5, 20.4)]})
CASES["lub_no_tie"] = (nplus(0, 0, 1, 1), {"LU.b": [(0.5, 0.5, float("inf"))]})
CASES["lub_nwell"] = (tie(-1, 0, 0, 1) + nplus(10, 0, 30, 1) + [("NWell", (9, -1, 31, 2))], {})

# Metal1 wide-line spacing, 0.22 um beside a line wider than 0.3 um over a run of 1 um
CASES["m1e_fail"] = (line_pair("Metal1", 0.31, 0.21, 1.01, 0.2), {"M1.e": [marker(0.21, 1.01, 0.2)]})
CASES["m1e_fail_mirror"] = (mirror(line_pair("Metal1", 0.31, 0.21, 1.01, 0.2)),
                            {"M1.e": [(0.305, 1.505, 0.21)]})
CASES["m1e_space_pass"] = (line_pair("Metal1", 0.31, 0.23, 1.01, 0.2), {})
CASES["m1e_space_limit"] = (line_pair("Metal1", 0.31, 0.22, 1.01, 0.2), {})
CASES["m1e_width_pass"] = (line_pair("Metal1", 0.29, 0.21, 1.01, 0.2), {})
CASES["m1e_width_limit"] = (line_pair("Metal1", 0.30, 0.21, 1.01, 0.2), {})
CASES["m1e_run_pass"] = (line_pair("Metal1", 0.31, 0.21, 0.99, 0.2), {})
CASES["m1e_run_limit"] = (line_pair("Metal1", 0.31, 0.21, 1.0, 0.2), {})
CASES["m1e_both_wide"] = (line_pair("Metal1", 0.31, 0.21, 1.01, 0.31), {"M1.e": [marker(0.21, 1.01, 0.31)]})
CASES["m1e_both_wide_aligned"] = (aligned_pair("Metal1", 0.31, 0.21, 5.0), {"M1.e": [(-0.415, 2.5, 0.21)]})
CASES["m1e_partly_wide"] = (
    [("Metal1", (-0.31, 0, 0, 3)), ("Metal1", (-0.2, 3, 0, 6)), ("Metal1", (0.21, 0, 0.52, 6))],
    {"M1.e": [(0.105, 3.0, 0.21)]})
CASES["m1e_two_sides"] = (
    line_pair("Metal1", 0.31, 0.2, 1.01, 0.2)
    + [("Metal1", (-0.31 - 0.4 - 0.21 - 0.2, 1.0, -0.31 - 0.4 - 0.21, 2.01))],
    {"M1.e": [(-0.4 - 0.31 - 0.105, 1.505, 0.21), marker(0.2, 1.01, 0.2)]})
CASES["m1e_two_sides_mirror"] = (mirror(CASES["m1e_two_sides"][0]),
                                 {"M1.e": [(0.3, 1.505, 0.2), (0.815, 1.505, 0.21)]})

# Metal1 at 0.6 um beside a line wider than 10 um over a run of 10 um
CASES["m1f_fail"] = (line_pair("Metal1", 10.01, 0.59, 10.01, 0.2), {"M1.f": [marker(0.59, 10.01, 0.2)]})
CASES["m1f_space_pass"] = (line_pair("Metal1", 10.01, 0.61, 10.01, 0.2), {})
CASES["m1f_width_pass"] = (line_pair("Metal1", 9.99, 0.59, 10.01, 0.2), {})
CASES["m1f_run_pass"] = (line_pair("Metal1", 10.01, 0.59, 9.99, 0.2), {})
CASES["m1ef_fail"] = (line_pair("Metal1", 10.01, 0.21, 10.01, 0.2),
                      {"M1.e": [marker(0.21, 10.01, 0.2)], "M1.f": [marker(0.21, 10.01, 0.2)]})

# Metal3 at 0.24 um beside a line wider than 0.39 um over a run of 1 um
CASES["m3e_fail"] = (line_pair("Metal3", 0.40, 0.23, 1.01, 0.2), {"M3.e": [marker(0.23, 1.01, 0.2)]})
CASES["m3e_space_pass"] = (line_pair("Metal3", 0.40, 0.25, 1.01, 0.2), {})
CASES["m3e_width_pass"] = (line_pair("Metal3", 0.38, 0.23, 1.01, 0.2), {})
CASES["m3e_width_limit"] = (line_pair("Metal3", 0.39, 0.23, 1.01, 0.2), {})
CASES["m3e_run_pass"] = (line_pair("Metal3", 0.40, 0.23, 0.99, 0.2), {})
CASES["m3e_both_wide"] = (line_pair("Metal3", 0.40, 0.23, 1.01, 0.40), {"M3.e": [marker(0.23, 1.01, 0.40)]})
CASES["m3e_both_wide_aligned"] = (aligned_pair("Metal3", 0.40, 0.23, 5.0), {"M3.e": [(-0.515, 2.5, 0.23)]})

# Metal3 at 0.6 um beside a line wider than 10 um over a run of 10 um
CASES["m3f_fail"] = (line_pair("Metal3", 10.01, 0.59, 10.01, 0.2), {"M3.f": [marker(0.59, 10.01, 0.2)]})
CASES["m3f_space_pass"] = (line_pair("Metal3", 10.01, 0.61, 10.01, 0.2), {})
CASES["m3f_width_pass"] = (line_pair("Metal3", 9.99, 0.59, 10.01, 0.2), {})
CASES["m3f_run_pass"] = (line_pair("Metal3", 10.01, 0.59, 9.99, 0.2), {})

# TopMetal2 at 5 um beside a line wider than 5 um over a run of 50 um
CASES["tm2_fail"] = (line_pair("TopMetal2", 5.01, 4.99, 50.01, 2.0), {"TM2.bR": [marker(4.99, 50.01, 2.0)]})
CASES["tm2_space_pass"] = (line_pair("TopMetal2", 5.01, 5.01, 50.01, 2.0), {})
CASES["tm2_space_limit"] = (line_pair("TopMetal2", 5.01, 5.0, 50.01, 2.0), {})
CASES["tm2_width_pass"] = (line_pair("TopMetal2", 4.99, 4.99, 50.01, 2.0), {})
CASES["tm2_run_pass"] = (line_pair("TopMetal2", 5.01, 4.99, 49.99, 2.0), {})
CASES["tm2_both_wide"] = (line_pair("TopMetal2", 5.01, 4.99, 50.01, 5.01),
                          {"TM2.bR": [marker(4.99, 50.01, 5.01)]})
CASES["tm2_both_wide_aligned"] = (aligned_pair("TopMetal2", 5.01, 4.99, 60.0),
                                  {"TM2.bR": [(-7.505, 30.0, 4.99)]})
CASES["tm2_inductor"] = (line_pair("TopMetal2", 5.01, 4.99, 50.01, 2.0)
                         + [("IND", (-20, -1, 1, 54))], {})

# Inputs that cannot be measured
BAD_CASES = ("garbled", "truncated", "not_gds", "two_tops", "empty_cell")


def write_gds(path, cells):
    layout = db.Layout()
    layout.dbu = DBU
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer, box in shapes:
            index = layout.layer(*LAYERS[layer])
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))


# Write every case as its own GDS, to be generated on each test run and never committed
def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, (shapes, _) in CASES.items():
        paths[name] = folder / f"{name}.gds"
        write_gds(paths[name], {name: shapes})

    # Corrupt record lengths after the header, and cut a file short
    good = paths["lub_axis_fail"].read_bytes()
    paths["garbled"] = folder / "garbled.gds"
    paths["garbled"].write_bytes(good[:40] + b"\xff\xfe" * 100 + good[240:])
    paths["truncated"] = folder / "truncated.gds"
    paths["truncated"].write_bytes(good[: len(good) // 2])
    paths["not_gds"] = folder / "not_gds.gds"
    paths["not_gds"].write_text("LU.b Activ x=0 y=0\n")

    # Unclear or empty top cell
    paths["two_tops"] = folder / "two_tops.gds"
    write_gds(paths["two_tops"], {"first": CASES["lub_axis_fail"][0], "second": CASES["m1e_fail"][0]})
    paths["empty_cell"] = folder / "empty_cell.gds"
    write_gds(paths["empty_cell"], {"empty": []})

    # Unreadable layer map
    paths["garbled_layers"] = folder / "garbled_layers.lyp"
    paths["garbled_layers"].write_text("<layer-properties><properties><name>Activ.drawing")
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: kit_rule_cases.py FOLDER")
    for name, path in write_cases(sys.argv[1]).items():
        print(f"{name}: {path}")
