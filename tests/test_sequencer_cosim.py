# Sequencer co-simulation tests

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "seq" / "ldo_sequencer_cosim.so"
VIEW = ROOT / "ip" / "ldo_sequencer.sp"
DECK = ROOT / "tests" / "cases" / "seq_bitorder.sp"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
VDDL = 1.2
TIMEOUT_S = 300
FIGURES = (
    "boost_reset_v",
    "ready_reset_v",
    "boost_fall_us",
    "ready_rise_us",
    "swap_boost_min_v",
    "swap_ready_max_v",
)
FIGURE_LINE = re.compile(r"^(\w+) = (.*)$")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2).strip()
    return figures


def stage_root(stage):
    # Substitute $ROOT in copies, as the sign-off run does
    (stage / "ip").mkdir(parents=True)
    (stage / "build").symlink_to(ROOT / "build", target_is_directory=True)
    view_text = VIEW.read_text().replace("$ROOT", str(stage))
    (stage / "ip" / VIEW.name).write_text(view_text)
    deck = stage / DECK.name
    deck.write_text(DECK.read_text().replace("$ROOT", str(stage)))
    return deck


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    # Check the inputs
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing; build it with rtl/build_cosim.sh")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not SPICEINIT.is_file():
        pytest.fail(f"{SPICEINIT} is missing")

    # Stage the deck
    stage = tmp_path_factory.mktemp("seq_bitorder")
    deck = stage_root(stage)
    shutil.copy(SPICEINIT, stage / ".spiceinit")
    print(f"\nseq_bitorder: running ngspice in {stage}", flush=True)

    # Run ngspice
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=stage,
            env=environment,
            capture_output=True,
            text=True,
            timeout=TIMEOUT_S,
        )
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice did not finish within {TIMEOUT_S} s")
    output = result.stdout + result.stderr
    (stage / "ngspice.log").write_text(output)
    if result.returncode != 0:
        pytest.fail(f"ngspice exited with {result.returncode}:\n{output[-3000:]}")
    errors = [line for line in output.splitlines() if "error" in line.lower()]

    # Collect the figures
    printed = parse_figures(output)
    for name in FIGURES:
        print(f"seq_bitorder: {name} = {printed.get(name, '(not printed)')}", flush=True)
    return {"printed": printed, "errors": errors, "tail": output[-3000:]}


def figure(run, name):
    if name not in run["printed"]:
        pytest.fail(f"{name} was not printed:\n{run['tail']}")
    try:
        return float(run["printed"][name])
    except ValueError:
        pytest.fail(f"{name} = {run['printed'][name]!r} is not a number")


def test_library_present():
    print(f"\nseq_bitorder: library {LIBRARY}", flush=True)
    assert LIBRARY.is_file(), f"{LIBRARY} is missing; build it with rtl/build_cosim.sh"


def test_ngspice_clean(run):
    assert not run["errors"], "ngspice reported errors:\n" + "\n".join(run["errors"])


def test_reset_levels(run):
    assert figure(run, "boost_reset_v") > 0.9 * VDDL, "boost is not high in reset"
    assert figure(run, "ready_reset_v") < 0.1 * VDDL, "ready is not low in reset"


def test_boost_release(run):
    assert 11.0 <= figure(run, "boost_fall_us") <= 13.0


def test_ready_rise(run):
    assert 13.0 <= figure(run, "ready_rise_us") <= 15.0


def test_ready_two_cycles_after_boost(run):
    delay = figure(run, "ready_rise_us") - figure(run, "boost_fall_us")
    assert 1.9 <= delay <= 2.1, f"ready follows boost by {delay:.3f} us"


def test_clock_free_pd_pattern(run):
    # A swapped in_bits order would clock the logic from pd here and release boost
    assert figure(run, "swap_boost_min_v") > 0.9 * VDDL, "boost fell while the clock was held"
    assert figure(run, "swap_ready_max_v") < 0.1 * VDDL, "ready rose while the clock was held"
