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


def known_loop(frequency, load, third=None):
    """The loop gain of the case circuit: 60 dB, a pole at 1 kHz, the 100 kOhm source into the input load,
    and a buffered third pole where one is given."""
    value = GAIN * np.ones_like(frequency, dtype=complex)
    for pole in (1e3, 1 / (2 * math.pi * 100e3 * load), third):
        if pole:
            value /= 1 + 1j * frequency / pole
    return value


def expected(load, third=None):
    """Crossover, phase margin and gain margin of the known loop; the gain margin is the attenuation
    at 1 GHz where the phase never reaches -180 degrees."""
    frequency = np.logspace(1, 9, 400001)
    loop = known_loop(frequency, load, third)
    ugf = frequency[np.argmax(np.abs(loop) < 1)]
    margin = 180 + math.degrees(np.angle(known_loop(np.array([ugf]), load, third)[0]))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    below = np.nonzero((phase <= -180) & (frequency > ugf))[0]
    at = below[0] if len(below) else -1
    return ugf, margin, -20 * math.log10(abs(loop[at]))


THIRD_POLE = """* buffered third pole at 1 MHz
ethird buffered 0 out 0 1
rthird buffered pole 1k
cthird pole 0 159.155p
efollow follow 0 pole 0 1
rsource follow vfb_div 100k"""


def simulate(tmp_path, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "loop.sp"
    deck.write_text(text.replace("LOOP_GAIN_INC", str(MEASURE)))
    print("test_loop_gain: running ngspice on", deck.name)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


@pytest.mark.parametrize("load, third", [(1e-12, None), (0.1e-12, None), (1e-12, 1e6)])
def test_known_loop(tmp_path, load, third):
    # 1 pF puts the second pole at 1.59 MHz and leaves about 25 degrees less margin than 0.1 pF does;
    # the third pole takes the phase through -180 degrees at about 1.9 MHz
    text = CASE.read_text().replace("cinput vfb 0 1p", f"cinput vfb 0 {load}")
    if third:
        text = text.replace("rsource out vfb_div 100k", THIRD_POLE)
    done, figures = simulate(tmp_path, text)
    assert done.returncode == 0, done.stdout[-2000:]
    ugf, margin, attenuation = expected(load, third)
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["gain_margin_db"] == pytest.approx(attenuation, abs=0.5)


def test_missing_probe_fails(tmp_path):
    # ngspice goes on after a failed alter, so the run must carry an error line, which voids it in sign-off
    done, _ = simulate(tmp_path, CASE.read_text().replace("iinject 0 vfb dc 0 ac 0", ""))
    assert re.search(r"(?m)^Error: no such device or model name iinject", done.stdout + done.stderr)
