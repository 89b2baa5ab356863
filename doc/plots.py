#!/usr/bin/env python3
"""Datasheet plots from the typical-corner runs of the last whole sign-off run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import oxide_stress  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "nitidrail" / "spec"
OUT = ROOT / "doc" / "plots"


def run_folder(bench, point):
    """The folder of one run of the last whole sign-off run."""
    folder = RUNS / bench / point
    if not (folder / "run.log").is_file():
        raise SystemExit(f"plots: no run {bench}/{point}; run make signoff first")
    print(f"plots: reading {bench}/{point}", flush=True)
    return folder


def columns(path, count):
    """The value columns of an ngspice wrdata file, with the first x column."""
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 2 * count:
        raise SystemExit(f"plots: {path} has {table.shape} values, not {count} pairs")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def wakeup():
    folder = run_folder("wakeup", "typical")
    voltages = oxide_stress.read_raw(folder / "stress.raw")
    time = voltages["time"] * 1e6
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(time, voltages["vout"], label="vout")
    axis.plot(time, voltages["xdut.boost"], label="boost")
    axis.plot(time, voltages["ready"], label="ready")
    axis.plot(time, voltages["pd"], label="pd", linestyle=":")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("Wake-up, 100 uA load, typical corner (extracted core)")
    axis.legend(loc="right")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "wakeup.png", dpi=90)


def loop():
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for load in ("10u", "500u"):
        folder = run_folder("loop", f"typical_iload_{load}")
        frequency, (decibels, degrees) = columns(folder / "loop.txt", 2)
        gain.semilogx(frequency, decibels, label=f"{load}A")
        phase.semilogx(frequency, degrees, label=f"{load}A")
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("Loop gain broken at the divider, typical corner (extracted core)")
    gain.set_ylim(-60, 100)
    for axis in (gain, phase):
        axis.grid(True, alpha=0.3)
        axis.legend()
    figure.tight_layout()
    figure.savefig(OUT / "loop.png", dpi=90)


def loadstep():
    folder = run_folder("loadstep", "typical")
    time, (vout, load) = columns(folder / "loadstep.txt", 2)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(time * 1e6, vout * 1e3, label="vout")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("vout (mV)")
    other = axis.twinx()
    other.plot(time * 1e6, load * 1e6, color="gray", linestyle=":", label="load")
    other.set_ylabel("load (uA)")
    axis.set_title("Load step 10 to 500 uA, 5 us edges, typical corner (extracted core)")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "loadstep.png", dpi=90)


def loadstep_fast():
    folder = run_folder("loadstep_fast", "typical_tedge_100n")
    time, (vout, x, load) = columns(folder / "edges.txt", 3)
    figure, (first, second) = plt.subplots(1, 2, figsize=(7, 3.2), sharey=True)
    for axis, start in ((first, 20e-6), (second, 40e-6)):
        shown = (time > start - 0.5e-6) & (time < start + 4e-6)
        axis.plot((time[shown] - start) * 1e6, vout[shown], label="vout")
        axis.plot((time[shown] - start) * 1e6, x[shown], label="x", linestyle="--")
        axis.axhspan(1.08, 1.32, color="green", alpha=0.08)
        axis.set_xlabel("time from the edge (us)")
        axis.grid(True, alpha=0.3)
    first.set_ylabel("V")
    first.set_title("10 to 500 uA in 100 ns", fontsize=9)
    second.set_title("500 to 10 uA in 100 ns", fontsize=9)
    second.legend(loc="lower right")
    figure.suptitle("Fast load edges, typical corner (extracted core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT / "loadstep_fast.png", dpi=90)


def psrr():
    folder = run_folder("psrr", "typical")
    frequency, (rejection,) = columns(folder / "psrr.txt", 1)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.semilogx(frequency, rejection)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title("Supply rejection, 100 uA load, typical corner (extracted core)")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "psrr.png", dpi=90)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    wakeup()
    loop()
    loadstep()
    loadstep_fast()
    psrr()
    print(f"plots: written to {OUT}")


if __name__ == "__main__":
    main()
