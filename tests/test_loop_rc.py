"""Tests of the beta gm1 RC measurement against a Miller loop with a known answer."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "loop_miller.sp"
INCLUDES = {"LOOP_GAIN_INC": ROOT / "benches" / "loop_gain.inc", "LOOP_RC_INC": ROOT / "benches" / "loop_rc.inc"}
BETA = 5 / 6


def simulate(tmp_path, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    for token, path in INCLUDES.items():
        text = text.replace(token, str(path))
    deck = tmp_path / "loop.sp"
    deck.write_text(text)
    print("test_loop_rc: running ngspice on", deck.name)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


@pytest.mark.parametrize("gm1, rc", [(25e-6, 22.7e3), (25e-6, 45.4e3), (12.5e-6, 22.7e3), (100e-6, 5.6e3)])
def test_known_product(tmp_path, gm1, rc):
    text = CASE.read_text().replace("gfirst 0 pg vfb 0 25u", f"gfirst 0 pg vfb 0 {gm1}")
    text = text.replace("rrc xcomp_x vout 22.7k", f"rrc xcomp_x vout {rc}")
    done, figures = simulate(tmp_path, text)
    assert done.returncode == 0, done.stdout[-2000:]
    assert figures["beta_gm1_rc"] == pytest.approx(BETA * gm1 * rc, rel=0.03)


def test_missing_node_fails(tmp_path):
    # without node x the product cannot be formed, and ngspice must say so
    text = CASE.read_text().replace("xcomp_x", "xnode")
    done, figures = simulate(tmp_path, text)
    assert "beta_gm1_rc" not in figures
    assert re.search(r"(?i)error", done.stdout + done.stderr)
