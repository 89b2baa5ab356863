#!/usr/bin/env python3
"""Sequencer logic simulation"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "ldo_sequencer.sv"
TESTBENCHES = {
    "bench": ROOT / "rtl" / "tb" / "ldo_sequencer_tb.sv",
    "reset": ROOT / "rtl" / "tb" / "ldo_sequencer_reset_tb.sv",
}
TIMEOUT_S = 120
SUMMARY = re.compile(r"^(\w+): (\d+) checks, (\d+) failures$")
FAILURE = re.compile(r"^FAIL\b")
TESTBENCH_LINE = re.compile(r"^\w+_tb: ")


class LogError(Exception):
    pass


def parse_log(text):
    """Return (checks, failures, failure lines) from a testbench log."""
    summaries = []
    failure_lines = []
    for line in text.splitlines():
        line = line.strip()
        match = SUMMARY.match(line)
        if match:
            summaries.append((int(match.group(2)), int(match.group(3))))
        elif FAILURE.match(line):
            failure_lines.append(line)
    if not summaries:
        raise LogError("the log has no summary line")
    if len(summaries) > 1:
        raise LogError(f"the log has {len(summaries)} summary lines")
    checks, failures = summaries[0]
    if checks == 0:
        raise LogError("the testbench made no checks")
    if failures > checks:
        raise LogError(f"{failures} failures out of only {checks} checks")
    if failures != len(failure_lines):
        raise LogError(f"the summary gives {failures} failures but the log lists {len(failure_lines)}")
    return checks, failures, failure_lines


def run(command, log, cwd):
    print(f"sequencer_sim: {' '.join(str(part) for part in command)}", flush=True)
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogError(f"{command[0]} did not finish within {TIMEOUT_S} s")
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise LogError(f"{command[0]} exited with {result.returncode}:\n{output[-3000:]}")
    return output


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("test", choices=sorted(TESTBENCHES))
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR or build/sequencer/TEST)")
    arguments = parser.parse_args()

    # Pick the run folder
    out = arguments.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer" / arguments.test)
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    testbench = TESTBENCHES[arguments.test]

    try:
        # Check the tools and sources
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise LogError(f"{tool} is not on PATH")
        for source in (RTL, testbench):
            if not source.is_file():
                raise LogError(f"{source} is missing")

        # Compile the RTL of this tree with the testbench
        # The RTL has no timescale of its own and no delays, so its
        # default timescale warning is switched off.
        print(f"sequencer_sim: compiling {RTL}", flush=True)
        program = out / f"{testbench.stem}.vvp"
        run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(program), str(RTL), str(testbench)],
            out / "compile.log", out)

        # Simulate
        output = run(["vvp", "-n", str(program)], out / "simulate.log", out)
        checks, failures, _ = parse_log(output)
    except LogError as error:
        print(f"sequencer_sim: {error}", file=sys.stderr)
        return 1

    # Report
    for line in output.splitlines():
        if TESTBENCH_LINE.match(line) or FAILURE.match(line):
            print(line)
    print(f"sequencer_sim: {checks} checks in {testbench.name}, log in {out / 'simulate.log'}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
