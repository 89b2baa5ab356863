#!/usr/bin/env python3
"""Oxide stress of every MOS in a finished bench run."""

import argparse
import fnmatch
import os
import re
import sys
from pathlib import Path

import numpy as np

MOS = re.compile(r"sg13_(hv|lv)_(nmos|pmos)$", re.I)
GROUND = {"0", "gnd"}


class StressError(Exception):
    pass


def read_cards(path, seen=None):
    """The deck's lines with continuations joined and its project includes read in."""
    seen = seen or set()
    path = Path(path)
    if not path.is_file():
        raise StressError(f"missing netlist {path}")
    seen.add(path.resolve())
    cards = []
    for line in path.read_text(errors="replace").split("\n"):
        line = line.strip()
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
            continue
        match = re.match(r"\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if match:
            other = path.parent / match[1]
            if other.is_file() and other.resolve() not in seen:
                cards += read_cards(other, seen)
            continue
        cards.append(line)
    return cards


def parse(cards):
    """Subcircuits as {name: (ports, [(instance, nodes, model)])}, and the top-level instances."""
    subcircuits, top, inside = {}, [], None
    for card in cards:
        words = [word for word in card.split() if "=" not in word]
        if not words or card.startswith("*"):
            continue
        first = words[0].lower()
        if first == ".control":
            inside = "control"
        elif first == ".endc":
            inside = None
        elif inside == "control":
            continue
        elif first == ".subckt":
            inside = words[1].lower()
            subcircuits[inside] = ([node.lower() for node in words[2:]], [])
        elif first == ".ends":
            inside = None
        elif first[0] == "x" and len(words) > 2:
            element = (first, [node.lower() for node in words[1:-1]], words[-1].lower())
            (subcircuits[inside][1] if inside else top).append(element)
    return subcircuits, top


def devices(subcircuits, top):
    """Every MOS as (path, {terminal: flat node name})."""
    found = []

    def walk(elements, prefix, names):
        for instance, nodes, model in elements:
            flat = [names.get(node, node if node in GROUND else prefix + node) for node in nodes]
            if MOS.match(model):
                if len(flat) != 4:
                    raise StressError(f"{prefix}{instance} has {len(flat)} nodes, not 4")
                found.append((prefix + instance, dict(zip("dgsb", flat))))
            elif model in subcircuits:
                ports, inner = subcircuits[model]
                if len(ports) != len(flat):
                    raise StressError(f"{prefix}{instance} gives {len(flat)} nodes to {model}, which has {len(ports)}")
                walk(inner, f"{prefix}{instance}.", dict(zip(ports, flat)))

    walk(top, "", {})
    if not found:
        raise StressError("no MOS device in the netlist")
    return found


def read_raw(path):
    """Node voltages of an ngspice binary raw file, as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"missing waveform file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").split("\n")
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:") + 1
    except (StopIteration, ValueError) as error:
        raise StressError(f"{path} has a garbled header") from error
    if "complex" in " ".join(header).lower():
        raise StressError(f"{path} holds a complex (AC) run")
    names = [line.split()[1].lower() for line in header[start:start + count]]
    body = data[marker + len(b"Binary:\n"):]
    if len(names) != count or len(body) != 8 * count * points:
        raise StressError(f"{path} is truncated: {len(body)} bytes for {count} variables and {points} points")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {re.sub(r"^v\((.*)\)$", r"\1", name): table[:, index] for index, name in enumerate(names)}


def stress(found, voltages):
    """{device: (max |VGS|, max |VGD|)} over the run."""
    length = len(next(iter(voltages.values())))

    def voltage(node):
        if node in GROUND:
            return np.zeros(length)
        if node not in voltages:
            raise StressError(f"node {node} is not in the waveform file")
        return voltages[node]

    result = {}
    for name, nodes in found:
        gate = voltage(nodes["g"])
        result[name] = (float(np.max(np.abs(gate - voltage(nodes["s"])))), float(np.max(np.abs(gate - voltage(nodes["d"])))))
    return result


def worst(result, index, exempt=()):
    """The device with the largest figure, leaving out exempt patterns, as (name, volts)."""
    chosen = [(name, values[index]) for name, values in result.items() if not any(fnmatch.fnmatch(name, pattern) for pattern in exempt)]
    if not chosen:
        raise StressError("every device is exempt")
    return max(chosen, key=lambda item: item[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."), help="the run's folder")
    parser.add_argument("--deck", default="run.sp")
    parser.add_argument("--raw", default="stress.raw")
    parser.add_argument("--exempt", action="append", default=[], help="device paths whose gate-drain voltage is printed apart")
    args = parser.parse_args(argv)
    folder = Path(args.folder)

    # Read the netlist and the waveforms
    try:
        found = devices(*parse(read_cards(folder / args.deck)))
        result = stress(found, read_raw(folder / args.raw))
        gate_source = worst(result, 0)
        gate_drain = worst(result, 1, args.exempt)
        exempt = [worst({name: values}, 1) for name, values in result.items() if any(fnmatch.fnmatch(name, p) for p in args.exempt)]
    except StressError as error:
        print(f"oxide_stress: {error}", file=sys.stderr)
        return 1

    # Print the worst devices
    print(f"oxide_stress: {len(result)} devices read")
    print(f"oxide_stress: largest |VGS| in {gate_source[0]}, largest |VGD| in {gate_drain[0]}")
    print(f"vgs_max_v = {gate_source[1]:.4f}")
    print(f"vgd_max_v = {gate_drain[1]:.4f}")
    if exempt:
        print(f"exempt_vgd_max_v = {max(volts for _, volts in exempt):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
