#!/usr/bin/env python3
"""Crossing-corner runs of nitidrail."""

import argparse
import math
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# Longest first, so that three workers finish close together
BENCHES = ["shift_block", "wakeup", "loadstep_fast", "loop", "powerdown", "vin_first", "loadstep", "quiescent",
           "regulation", "comp_block", "ea_block"]

SUMMARY = re.compile(r"(?P<bench>\S+) (?P<corner>\S+)(?P<conditions>(?: \S+=\S+)*): (?P<text>.*)")
SHOWN = re.compile(r"[A-Za-z_]\w*=\S+(?:, [A-Za-z_]\w*=\S+)*(?: and (?P<more>\d+) more)?")
FIGURE = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\S+)")
VIEWS = re.compile(r"Not a sign-off\. (?P<views>.*); runs in .*")
FALLBACK = "Transient op started"


class CrossingError(Exception):
    pass


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def run_folder(out, corner, bench, conditions):
    name = corner + "".join("_" + pair.replace("=", "_") for pair in conditions.split())
    return out / corner / bench / "spec" / bench / name


def log_figures(folder):
    """Every 'name = number' line of a run's ngspice log and its post script's log."""
    logs = [folder / "run.log", folder / "post.log"]
    if not logs[0].is_file():
        raise CrossingError(f"missing {logs[0]}")
    figures = {}
    for log in logs:
        if log.is_file():
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match and number(match.group(2)) is not None:
                    figures[match.group(1)] = number(match.group(2))
    return figures


def check_summary(text, figures, where):
    """Hold the figures read from the logs against the ones signoff printed."""
    more = int(SHOWN.fullmatch(text).group("more") or 0)
    shown = re.sub(r" and \d+ more$", "", text).split(", ")
    if len(shown) + more != len(figures):
        raise CrossingError(f"{where}: signoff printed {len(shown) + more} figures, the logs hold {len(figures)}")
    for item in shown:
        name, value = item.split("=", 1)
        if name not in figures or number(value) is None:
            raise CrossingError(f"{where}: figure {item} is not in the logs")
        logged = float(f"{figures[name]:.5g}")
        if not (math.isclose(logged, number(value), rel_tol=1e-4, abs_tol=1e-30)
                or (math.isnan(logged) and math.isnan(number(value)))):
            raise CrossingError(f"{where}: signoff printed {item}, the logs hold {figures[name]}")


def read_run(out, corner, bench):
    """Figures, failed runs, table rows and transient fallbacks of one bench at one corner."""
    log = out / corner / f"{bench}.log"
    table = out / corner / bench / "spec" / "table.md"
    for path in (log, table):
        if not path.is_file():
            raise CrossingError(f"missing {path}")

    # Read the runs that signoff reported
    figures, failed, fallbacks = {}, [], []
    for line in log.read_text().splitlines():
        match = SUMMARY.fullmatch(line)
        if not match or match["bench"] != bench or match["corner"] != corner:
            continue
        conditions, text = match["conditions"].strip(), match["text"]
        where = f"{bench} {corner} {conditions}".strip()
        folder = run_folder(out, corner, bench, conditions)
        if not SHOWN.fullmatch(text):
            failed.append((conditions, text))
            continue
        figures[conditions] = log_figures(folder)
        check_summary(text, figures[conditions], where)
        if FALLBACK in (folder / "run.log").read_text(errors="replace"):
            fallbacks.append(conditions)
    if not figures and not failed:
        raise CrossingError(f"{log}: signoff reported no run of {bench} at {corner}")
    views = [match["views"] for match in map(VIEWS.fullmatch, log.read_text().splitlines()) if match]
    if len(views) != 1:
        raise CrossingError(f"{log}: no line that names the views")

    # Keep signoff's own rows
    lines = table.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise CrossingError(f"{table}: not a table of rows")
    rows = [line for line in lines[2:] if line.strip()]
    if any(not line.startswith("|") for line in rows):
        raise CrossingError(f"{table}: unreadable row")
    return {"figures": figures, "failed": failed, "rows": rows, "fallbacks": fallbacks, "views": views[0]}


def run_one(config, out, corner, bench):
    log = out / corner / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.unlink(missing_ok=True)
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out / corner / bench),
               "--samples", "0", "-j", "1"]
    sys.stdout.write(f"crossings: start {bench} at {corner}\n")
    sys.stdout.flush()
    done = subprocess.run(command, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    sys.stdout.write(f"crossings: done {bench} at {corner}, exit {done.returncode}\n")
    sys.stdout.flush()


def cell(text):
    return text.replace("|", "\\|")


def write_results(path, config, corners, results):
    lines = [
        "# Crossing-corner results",
        "",
        f"Generated by `make crossings` (benches/crossings.py) from {config}. Rerun the target rather than "
        "editing this file.",
        "",
        "Each block's shortest bench was run once at every corner below, outside CI. The rows and their status "
        "are signoff's own (spec/table.md of each run), and the figures are every value that the benches printed.",
        "",
        "| Corner | MOS | vin (V) | Temperature (C) | res | cap | hbt | vddl (V) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                     f"{corner['res']} | {corner['cap']} | {corner['hbt']} | {corner['params']['vddl']} |")
    names = [corner["name"] for corner in corners]

    # Views that signoff simulated
    lines += ["", "signoff's own note on the views that each bench simulated is repeated below.", "",
              "| Bench | Views |", "|---|---|"]
    for bench in BENCHES:
        views = sorted({results[bench, corner]["views"] for corner in names})
        lines.append(f"| {bench} | {' / '.join(views)} |")
    header = "| Bench | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|---|"

    # Rows not met
    missed = [f"| {bench} {row}" for (bench, _), result in results.items() for row in result["rows"]
              if not row.rstrip(" |").rsplit("|", 1)[-1].strip().startswith("met")]
    lines += ["", "## Rows not met", ""]
    lines += [header, *missed] if missed else ["Every row was met at every crossing corner."]

    # Runs without figures
    failed = [f"| {bench} | {corner} | {conditions} | {cell(text)} |" for (bench, corner), result in results.items()
              for conditions, text in result["failed"]]
    lines += ["", "## Runs that did not finish", ""]
    lines += ["| Bench | Corner | Conditions | Message |", "|---|---|---|---|", *failed] if failed else ["None."]

    # Transient fallbacks
    fallbacks = [f"| {bench} | {corner} | {conditions} |" for (bench, corner), result in results.items()
                 for conditions in result["fallbacks"]]
    lines += ["", "## Transient operating point", "",
              f"These runs reached their operating point only through ngspice's transient fallback "
              f"('{FALLBACK}' in run.log).", ""]
    lines += ["| Bench | Corner | Conditions |", "|---|---|---|", *fallbacks] if fallbacks else ["None."]

    # Every row
    lines += ["", "## Rows", "", header]
    lines += [f"| {bench} {row}" for bench in BENCHES for corner in names for row in results[bench, corner]["rows"]]

    # Every figure, a table for each bench
    lines += ["", "## Figures"]
    for bench in BENCHES:
        keys = []
        for corner in names:
            for conditions, figures in results[bench, corner]["figures"].items():
                keys += [(name, conditions) for name in figures if (name, conditions) not in keys]
        lines += ["", f"### {bench}", "", "| Figure | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
        for name, conditions in keys:
            values = [results[bench, corner]["figures"].get(conditions, {}).get(name) for corner in names]
            label = f"{name} ({conditions})" if conditions else name
            lines.append(f"| {label} | " + " | ".join("" if value is None else f"{value:.5g}" for value in values) + " |")
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=Path("benches/crossings.toml"))
    parser.add_argument("--out", type=Path, default=Path("build/crossings"))
    parser.add_argument("--results", type=Path, default=Path("benches/crossings_results.md"))
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--collect", action="store_true", help="read the runs already in --out")
    args = parser.parse_args(argv)
    corners = tomllib.loads(args.config.read_text())["corner"]
    names = [corner["name"] for corner in corners]

    # Run every bench at every corner
    if not args.collect:
        if shutil.which("signoff") is None:
            raise CrossingError("signoff is not on PATH")
        with ThreadPoolExecutor(args.workers) as pool:
            jobs = [pool.submit(run_one, args.config, args.out, corner, bench) for bench in BENCHES for corner in names]
            for job in jobs:
                job.result()

    # Collect and write
    results = {(bench, corner): read_run(args.out, corner, bench) for bench in BENCHES for corner in names}
    write_results(args.results, args.config, corners, results)
    failed = sum(len(result["failed"]) for result in results.values())
    print(f"crossings: wrote {args.results}, {len(results)} bench runs, {failed} without figures")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        sys.exit(f"crossings: {error}")
