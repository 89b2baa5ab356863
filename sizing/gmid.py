#!/usr/bin/env python3
# gm/ID tables for the HV MOS devices

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

DEVICES = {"nmos": ("sg13_hv_nmos", 1), "pmos": ("sg13_hv_pmos", -1)}
LENGTHS_UM = (0.5, 0.6, 1, 2, 3, 4, 8)
CORNERS = {"tt": 27.0, "ss": -20.0, "ff": 85.0}
WIDTH_UM = 10.0
VDS = 0.6
VDS_STEP = 0.01
VGS_STOP = 3.3
VGS_STEP = 0.005
GAIN_GMID = 15.0
PEAK_TOLERANCE = 0.05
VT_DENSITY = 100e-9
COLUMNS = ("vgs", "id_per_um", "gm_id", "ic", "gm_gds")
MAX_PROCESSES = 2
NGSPICE_TIMEOUT_S = 300

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# The tolerances are tightened because at the defaults the sweep leaves steps
# of about 1 % in the weak-inversion current, which read as false gm/ID peaks.
# Much tighter settings (reltol=1e-8) stall ngspice altogether.
DECK = """\
* gm/ID sweep {model} {corner}
.lib {models}/cornerMOShv.lib mos_{corner}
.temp {temp}
vg g 0 0
{instances}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option reltol=1e-6 abstol=1e-15 vntol=1e-9
dc vg 0 {vgs_stop} {vgs_step}
wrdata {data} {vectors}
echo sweep complete
.endc
.end
"""

# The sweep is repeated on three drains per length, so gds is a central
# difference around VDS and gm comes from the middle one.
DRAINS = (("lo", -1), ("mid", 0), ("hi", 1))


class GmidError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# EKV interpolation between gm*n*UT/ID and IC
def ratio_from_ic(ic):
    return 2.0 / (1.0 + np.sqrt(1.0 + 4.0 * np.asarray(ic, dtype=float)))


def ic_from_ratio(ratio):
    ratio = np.asarray(ratio, dtype=float)
    if np.any(ratio <= 0):
        raise GmidError("gm*n*UT/ID must be positive")
    return ((2.0 / ratio - 1.0) ** 2 - 1.0) / 4.0


def gm_over_id(vgs, current):
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if np.any(current <= 0):
        raise GmidError("drain current must be positive over the whole sweep")

    # Differentiate log(ID), which is exact for an exponential and keeps the
    # weak-inversion peak, and hence n, free of the step error.
    return np.gradient(np.log(current), vgs, edge_order=2)


def slope_factor(gmid, temp_c):
    return 1.0 / (thermal_voltage(temp_c) * float(np.max(gmid)))


def characterize(vgs, id_low, id_mid, id_high, vds_step, width_um, temp_c):
    """Return the table columns and n for one device and corner.

    vgs and the currents are magnitudes, so both polarities share this code.
    """
    gmid = gm_over_id(vgs, id_mid)
    n = slope_factor(gmid, temp_c)
    ic = ic_from_ratio(gmid * n * thermal_voltage(temp_c))
    gds = (np.asarray(id_high) - np.asarray(id_low)) / (2.0 * vds_step)
    gain = gmid * np.asarray(id_mid) / gds
    table = {
        "vgs": np.asarray(vgs, dtype=float),
        "id_per_um": np.asarray(id_mid, dtype=float) / width_um,
        "gm_id": gmid,
        "ic": ic,
        "gm_gds": gain,
    }
    return table, n


# Look-ups on one table
def upper_branch(table):
    """Rows of the falling gm/ID tail, from the last local peak upward.

    Below threshold, gm/ID can dip and rise again where junction leakage
    takes over the drain current, so only the tail is used for look-ups.
    """
    gmid = np.asarray(table["gm_id"])
    rising = np.nonzero(np.diff(gmid) >= 0)[0]
    start = int(rising[-1]) + 1 if rising.size else 0
    if gmid.size - start < 2:
        raise GmidError("gm/ID has no falling branch")
    if gmid[start] < (1.0 - PEAK_TOLERANCE) * np.max(gmid):
        raise GmidError(f"gm/ID peaks at {np.max(gmid):.3g} 1/V below threshold, "
                        f"well above the {gmid[start]:.3g} 1/V where its tail starts")
    return {name: np.asarray(values)[start:] for name, values in table.items()}


def at_gmid(table, gmid):
    branch = upper_branch(table)
    low, high = branch["gm_id"][-1], branch["gm_id"][0]
    if not low <= gmid <= high:
        raise GmidError(f"gm/ID = {gmid} is outside the table ({low:.3g} to {high:.3g})")
    order = slice(None, None, -1)
    return {name: float(np.interp(gmid, branch["gm_id"][order], values[order]))
            for name, values in branch.items()}


def at_density(table, density):
    level = np.log(np.asarray(table["id_per_um"]))
    if np.any(np.diff(level) <= 0):
        raise GmidError("current density does not rise monotonically with VGS")
    if not table["id_per_um"][0] <= density <= table["id_per_um"][-1]:
        raise GmidError(f"current density {density:.3g} A/um is outside the table")
    return {name: float(np.interp(math.log(density), level, values))
            for name, values in table.items()}


def threshold_voltage(table, length_um):
    return at_density(table, VT_DENSITY / length_um)["vgs"]


# ngspice deck and output
def build_deck(device, corner, lengths, data_name, vgs_step):
    model, polarity = DEVICES[device]
    instances = []
    vectors = []
    for index, length in enumerate(lengths):
        for tag, offset in DRAINS:
            name = f"{index}{tag}"
            drain = polarity * (VDS + offset * VDS_STEP)
            instances.append(f"vd{name} d{name} 0 {drain:.6g}")
            instances.append(f"x{name} d{name} g 0 0 {model} w={WIDTH_UM:g}u l={length:g}u ng=1")
            vectors.append(f"i(vd{name})")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    deck = DECK.format(model=model, corner=corner, models=models, temp=CORNERS[corner],
                       instances="\n".join(instances), vgs_stop=polarity * VGS_STOP,
                       vgs_step=polarity * vgs_step, data=data_name, vectors=" ".join(vectors))
    return deck, vectors


def parse_wrdata(path, vectors, points):
    """Read an ngspice wrdata file and check that it is complete."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"{path}: no ngspice output")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise GmidError(f"{path}: empty ngspice output")
    expected = ["v-sweep"] + [vector.lower() for vector in vectors]
    if [name.lower() for name in lines[0]] != expected:
        raise GmidError(f"{path}: unexpected header {' '.join(lines[0])}")
    data = numeric_rows(path, lines[1:], len(expected))
    if len(data) != points:
        raise GmidError(f"{path}: {len(data)} rows, expected {points}")
    return data


def numeric_rows(path, rows, width):
    """Rows of fields as a finite float array, each row exactly width wide."""
    values = []
    for number, fields in enumerate(rows, start=2):
        if len(fields) != width:
            raise GmidError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise GmidError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise GmidError(f"{path}: non-finite value")
    return data


def run_sweep(device, corner, lengths=LENGTHS_UM, vgs_step=VGS_STEP, ngspice="ngspice"):
    """Simulate one device and corner and return {length: (table, n)}."""
    _, polarity = DEVICES[device]
    points = int(round(VGS_STOP / vgs_step)) + 1
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    with tempfile.TemporaryDirectory(prefix=f"gmid_{device}_{corner}_") as folder:
        folder = Path(folder)
        deck, vectors = build_deck(device, corner, lengths, "sweep.txt", vgs_step)
        (folder / "sweep.sp").write_text(deck)
        shutil.copy(pdk_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
        environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1")
        try:
            result = subprocess.run([ngspice, "-b", "sweep.sp"], cwd=folder, env=environment,
                                    capture_output=True, text=True, timeout=NGSPICE_TIMEOUT_S)
        except FileNotFoundError:
            raise GmidError(f"{ngspice} not found") from None
        except subprocess.TimeoutExpired:
            raise GmidError(f"{device} {corner}: ngspice timed out") from None
        log = result.stdout + result.stderr
        errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
        if result.returncode != 0 or errors or "sweep complete" not in result.stdout:
            detail = "; ".join(errors[:3]) or f"exit code {result.returncode}"
            raise GmidError(f"{device} {corner}: ngspice failed ({detail})")
        data = parse_wrdata(folder / "sweep.txt", vectors, points)

    vgs = polarity * data[:, 0]
    expected = np.arange(points) * vgs_step
    if np.max(np.abs(vgs - expected)) > 1e-9:
        raise GmidError(f"{device} {corner}: VGS column does not match the sweep")

    # Convert source currents to drain current magnitudes
    currents = -polarity * data[:, 1:]
    results = {}
    for index, length in enumerate(lengths):
        id_low, id_mid, id_high = (currents[:, 3 * index + column] for column in range(3))
        table, n = characterize(vgs, id_low, id_mid, id_high, VDS_STEP, WIDTH_UM, CORNERS[corner])
        table["vgs"] = polarity * table["vgs"]
        results[length] = (table, n)
    return results


# Table files
def table_name(device, length, corner):
    return f"{device}_l{length:g}_{corner}.csv"


def write_table(path, device, length, corner, table):
    model, _ = DEVICES[device]
    path = Path(path)
    partial = path.with_suffix(".part")
    with open(partial, "w", newline="") as handle:
        handle.write(f"# {model} W={WIDTH_UM:g}u L={length:g}u ng=1, {corner} {CORNERS[corner]:g} C, "
                     f"|VDS|={VDS:g} V, bulk at source, vgs signed, id_per_um in A/um\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in zip(*(table[name] for name in COLUMNS)):
            writer.writerow([f"{value:.6e}" for value in row])
    os.replace(partial, path)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"{path}: no such table, run the extraction first")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise GmidError(f"{path}: empty table")
    header = next(csv.reader(lines[:1]))
    if tuple(header) != COLUMNS:
        raise GmidError(f"{path}: unexpected header {','.join(header)}")
    data = numeric_rows(path, list(csv.reader(lines[1:])), len(COLUMNS))
    if len(data) < 2:
        raise GmidError(f"{path}: table has no data rows")
    return {name: data[:, column] for column, name in enumerate(COLUMNS)}


# Extraction
def extract(out, ngspice="ngspice"):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # Clear old results first, so a failed run leaves no stale tables behind
    for old in list(out.glob("[np]mos_l*.*")) + [out / "summary.txt"]:
        if old.exists():
            old.unlink()

    jobs = [(device, corner) for device in DEVICES for corner in CORNERS]
    print(f"gmid: {len(jobs)} sweeps on {MAX_PROCESSES} ngspice processes", flush=True)
    with ThreadPoolExecutor(max_workers=MAX_PROCESSES) as pool:
        futures = {job: pool.submit(run_sweep, *job, ngspice=ngspice) for job in jobs}
        results = {}
        for job, future in futures.items():
            results[job] = future.result()
            print(f"gmid: {job[0]} {job[1]} simulated", flush=True)

    # Summarize before writing, so a look-up failure writes nothing
    summary = [
        f"# gm/ID summary, W={WIDTH_UM:g}u ng=1, |VDS|={VDS:g} V, bulk at source",
        f"# vt is VGS at |ID| = {VT_DENSITY * 1e9:g} nA * W/L, gain is gm/gds at gm/ID = {GAIN_GMID:g} 1/V",
        f"{'device':<7}{'L_um':>6}{'corner':>8}{'vt_V':>9}{'n':>7}{'gmid_peak':>11}{'gain_15':>9}",
    ]
    for (device, corner), lengths in results.items():
        for length, (table, n) in lengths.items():
            vt = threshold_voltage(table, length)
            gain = at_gmid(table, GAIN_GMID)["gm_gds"]
            peak = float(np.max(table["gm_id"]))
            summary.append(f"{device:<7}{length:>6g}{corner:>8}{vt:>9.3f}{n:>7.3f}{peak:>11.2f}{gain:>9.1f}")

    for (device, corner), lengths in results.items():
        for length, (table, _) in lengths.items():
            write_table(out / table_name(device, length, corner), device, length, corner, table)
    (out / "summary.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary))
    print(f"gmid: tables written to {out}")


# Command line
def lookup(arguments):
    if arguments.id is not None and arguments.w is None:
        raise GmidError("--id needs --w")
    path = Path(arguments.tables) / table_name(arguments.device, arguments.l, arguments.corner)
    table = read_table(path)
    model, _ = DEVICES[arguments.device]

    # Interpolate at a gm/ID
    if arguments.gmid is not None:
        point = at_gmid(table, arguments.gmid)
        lines = [f"gm/ID    {arguments.gmid:.4g} 1/V",
                 f"ID/W     {point['id_per_um']:.4g} A/um",
                 f"IC       {point['ic']:.4g}",
                 f"VGS      {point['vgs']:.4f} V",
                 f"gm/gds   {point['gm_gds']:.4g}"]
        if arguments.w is not None:
            lines.append(f"ID       {point['id_per_um'] * arguments.w:.4g} A at W={arguments.w:g}u")

    # Interpolate at a drain current and width
    else:
        density = arguments.id / arguments.w
        point = at_density(table, density)
        lines = [f"ID       {arguments.id:.4g} A at W={arguments.w:g}u ({density:.4g} A/um)",
                 f"gm/ID    {point['gm_id']:.4g} 1/V",
                 f"IC       {point['ic']:.4g}",
                 f"gm       {point['gm_id'] * arguments.id:.4g} S",
                 f"VGS      {point['vgs']:.4f} V",
                 f"gm/gds   {point['gm_gds']:.4g}"]

    print(f"{model} L={arguments.l:g}u {arguments.corner}, |VDS|={VDS:g} V")
    for line in lines:
        print("  " + line)


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of sg13_hv_nmos and sg13_hv_pmos")
    commands = parser.add_subparsers(dest="command", required=True)

    extraction = commands.add_parser("extract", help="simulate and write every table")
    extraction.add_argument("--out", default="build/gmid")

    query = commands.add_parser("lookup", help="interpolate one table")
    query.add_argument("--device", choices=sorted(DEVICES), required=True)
    query.add_argument("--l", type=float, choices=LENGTHS_UM, required=True, help="length in um")
    query.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    target = query.add_mutually_exclusive_group(required=True)
    target.add_argument("--gmid", type=float, help="gm/ID in 1/V")
    target.add_argument("--id", type=float, help="drain current in A")
    query.add_argument("--w", type=float, help="width in um")
    query.add_argument("--tables", default="build/gmid")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "extract":
            extract(arguments.out)
        else:
            lookup(arguments)
    except (GmidError, OSError) as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
