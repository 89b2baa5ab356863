#!/usr/bin/env python3
"""Figures of vout around fast load or line edges."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

# the band that vout must stay in after an edge, as a share of its final value
BAND = 0.01
# final value: the average over this time before the next edge or the end of the run
FINAL_WINDOW = 1e-6


class EdgeError(Exception):
    pass


def read_columns(path):
    """time, vout, x and the edge control from an ngspice wrdata file of three vectors."""
    path = Path(path)
    if not path.is_file():
        raise EdgeError(f"missing {path}")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 6:
            raise EdgeError(f"{path.name}:{number}: {len(fields)} columns, not 6")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise EdgeError(f"{path.name}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise EdgeError(f"{path.name}:{number}: a value that is not finite")
        if values[0] != values[2] or values[0] != values[4]:
            raise EdgeError(f"{path.name}:{number}: the columns are not on one time axis")
        rows.append(values)
    if len(rows) < 10:
        raise EdgeError(f"{path.name}: fewer than ten rows")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise EdgeError(f"{path.name}: time does not rise")
    return time, table[:, 1], table[:, 3], table[:, 5]


def edges(time, control):
    """(start, end) of every interval in which the control moves."""
    moving = np.abs(np.diff(control)) > 1e-6 * max(np.max(np.abs(control)), 1e-30)
    found = []
    index = 0
    while index < len(moving):
        if moving[index]:
            start = index
            while index < len(moving) and moving[index]:
                index += 1
            found.append((time[start], time[index]))
        index += 1
    return found


def settle_time(time, vout, end, until):
    """Time from end until vout stays within BAND of its final value before until."""
    inside = (time >= end) & (time <= until)
    final_window = inside & (time >= until - FINAL_WINDOW)
    if not np.any(final_window) or np.count_nonzero(inside) < 3:
        raise EdgeError(f"too few points after the edge ending at {end:.3g} s")
    final = np.mean(vout[final_window])
    out = inside & (np.abs(vout - final) > BAND * abs(final))
    if not np.any(out):
        return 0.0
    last = np.nonzero(out)[0][-1]
    if time[last] >= until - FINAL_WINDOW:
        raise EdgeError(f"vout has not settled before {until:.3g} s")
    return time[last + 1] - end


def figures(time, vout, x, control):
    found = edges(time, control)
    if not found:
        raise EdgeError("the control never moves, so there is no edge")
    first = found[0][0]
    after = time >= first
    settle = 0.0
    for index, (_, end) in enumerate(found):
        until = found[index + 1][0] if index + 1 < len(found) else time[-1]
        settle = max(settle, settle_time(time, vout, end, until))
    return {
        "vout_min_v": float(np.min(vout[after])),
        "vout_max_v": float(np.max(vout[after])),
        "settle_us": 1e6 * settle,
        "x_margin_v": float(np.min(x[after] - vout[after])),
        "edges": len(found),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."), help="the run's folder")
    parser.add_argument("--data", default="edges.txt", help="wrdata file of v(vout), v(x) and the control")
    args = parser.parse_args(argv)
    try:
        result = figures(*read_columns(Path(args.folder) / args.data))
    except EdgeError as error:
        print(f"edge_figures: {error}", file=sys.stderr)
        return 1
    print(f"edge_figures: {result.pop('edges')} edges read")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
