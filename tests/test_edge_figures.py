"""Tests of the fast-edge figures against waveforms with known answers."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import edge_figures  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "edge_figures.py"


def waveform(first_tau, second_tau, dip=0.2, peak=0.15, edge=100e-9):
    """A load step at 20 us and its release at 40 us, with vout recovering exponentially after each edge."""
    time = np.concatenate([np.linspace(0, 20e-6, 201), np.linspace(20e-6 + 1e-9, 60e-6, 40000)])
    control = np.interp(time, [0, 20e-6, 20e-6 + edge, 40e-6, 40e-6 + edge, 60e-6], [10e-6, 10e-6, 500e-6, 500e-6, 10e-6, 10e-6])
    vout = np.full_like(time, 1.2)
    down = (time >= 20e-6 + edge) & (time < 40e-6)
    up = time >= 40e-6 + edge
    vout[down] -= dip * np.exp(-(time[down] - 20e-6 - edge) / first_tau)
    vout[up] += peak * np.exp(-(time[up] - 40e-6 - edge) / second_tau)
    x = vout - 0.05
    x[down] -= 0.3 * np.exp(-(time[down] - 20e-6 - edge) / first_tau)
    return time, vout, x, control


def settle(amplitude, tau):
    return tau * math.log(amplitude / (0.01 * 1.2))


def write(path, time, vout, x, control):
    rows = np.column_stack([time, vout, time, x, time, control])
    np.savetxt(path, rows, fmt="%.9e")


def test_known_step():
    print("test_edge_figures: known step, the release settles last")
    result = edge_figures.figures(*waveform(0.5e-6, 1e-6))
    assert result["vout_min_v"] == pytest.approx(1.0, abs=1e-3)
    assert result["vout_max_v"] == pytest.approx(1.35, abs=1e-3)
    assert result["settle_us"] == pytest.approx(1e6 * settle(0.15, 1e-6), abs=0.01)
    assert result["x_margin_v"] == pytest.approx(-0.35, abs=1e-3)
    assert result["edges"] == 2


def test_worst_edge_in_both_orders():
    print("test_edge_figures: the longer settling edge is found whichever edge it is")
    late = edge_figures.figures(*waveform(0.5e-6, 1e-6))["settle_us"]
    early = edge_figures.figures(*waveform(2e-6, 0.3e-6))["settle_us"]
    assert late == pytest.approx(1e6 * settle(0.15, 1e-6), abs=0.01)
    assert early == pytest.approx(1e6 * settle(0.2, 2e-6), abs=0.01)


def test_sign_of_the_margin():
    print("test_edge_figures: x above vout gives a positive margin")
    time, vout, x, control = waveform(0.5e-6, 1e-6)
    result = edge_figures.figures(time, vout, vout + 0.1, control)
    assert result["x_margin_v"] == pytest.approx(0.1, abs=1e-6)


def test_unsettled_run_fails():
    print("test_edge_figures: a ringing vout is refused")
    time, vout, x, control = waveform(0.5e-6, 1e-6)
    vout = vout + 0.05 * np.sin(2 * math.pi * 1e6 * time) * (time > 20e-6)
    with pytest.raises(edge_figures.EdgeError, match="not settled"):
        edge_figures.figures(time, vout, x, control)


def test_no_edge_fails():
    print("test_edge_figures: a run without an edge is refused")
    time, vout, x, control = waveform(0.5e-6, 1e-6)
    with pytest.raises(edge_figures.EdgeError, match="no edge"):
        edge_figures.figures(time, vout, x, np.full_like(time, 10e-6))


def test_script_prints_figures(tmp_path):
    print("test_edge_figures: the script reads a wrdata file and prints the figures")
    write(tmp_path / "edges.txt", *waveform(0.5e-6, 1e-6))
    done = subprocess.run([sys.executable, str(SCRIPT), "--folder", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["vout_min_v"]) == pytest.approx(1.0, abs=1e-3)
    assert float(figures["vout_max_v"]) == pytest.approx(1.35, abs=1e-3)
    assert float(figures["settle_us"]) == pytest.approx(1e6 * settle(0.15, 1e-6), abs=0.01)


@pytest.mark.parametrize("name, message", [("edges_garbled.txt", "not a number"), ("edges_short_row.txt", "columns"),
                                           ("missing.txt", "missing")])
def test_bad_input_fails(tmp_path, name, message):
    print(f"test_edge_figures: {name} is refused")
    done = subprocess.run([sys.executable, str(SCRIPT), "--folder", str(CASES), "--data", name], capture_output=True, text=True)
    assert done.returncode == 1
    assert message in done.stderr
