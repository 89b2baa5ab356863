"""Tests of the loop-gain measurement against a loop with a known answer."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "loop_known.sp"
MEASURE = ROOT / "benches" / "loop_gain.inc"

GAIN = 1000.0


def known_loop(frequency, load):
    """The loop gain of the case circuit: 60 dB, a pole at 1 kHz, and the 100 kOhm source into the input load."""
    value = GAIN * np.ones_like(frequency, dtype=complex)
    for pole in (1e3, 1 / (2 * math.pi * 100e3 * load)):
        value /= 1 + 1j * frequency / pole
    return value


def expected(load):
    """Crossover, phase margin and the attenuation at 1 GHz of the known loop."""
    frequency = np.logspace(1, 9, 200001)
    crossing = np.argmax(np.abs(known_loop(frequency, load)) < 1)
    ugf = frequency[crossing]
    margin = 180 + math.degrees(np.angle(known_loop(np.array([ugf]), load)[0]))
    return ugf, margin, -20 * math.log10(abs(known_loop(np.array([1e9]), load)[0]))


def simulate(tmp_path, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "loop.sp"
    deck.write_text(text.replace("LOOP_GAIN_INC", str(MEASURE)))
    print("test_loop_gain: running ngspice on", deck.name)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


@pytest.mark.parametrize("load", [1e-12, 0.1e-12])
def test_known_loop(tmp_path, load):
    # 1 pF puts the second pole at 1.59 MHz and leaves about 25 degrees less margin than 0.1 pF does
    done, figures = simulate(tmp_path, CASE.read_text().replace("cinput vfb 0 1p", f"cinput vfb 0 {load}"))
    assert done.returncode == 0, done.stdout[-2000:]
    ugf, margin, attenuation = expected(load)
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["gain_margin_db"] == pytest.approx(attenuation, abs=0.5)


def test_missing_probe_fails(tmp_path):
    # ngspice goes on after a failed alter, so the run must carry an error line, which voids it in sign-off
    done, _ = simulate(tmp_path, CASE.read_text().replace("iinject 0 vfb dc 0 ac 0", ""))
    assert re.search(r"(?m)^Error: no such device or model name iinject", done.stdout + done.stderr)
