# Sequencer flow report tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "sequencer_flow.py"

sys.path.insert(0, str(ROOT / "benches"))
import sequencer_flow  # noqa: E402
from sequencer_flow import ReportError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def reorder(text):
    # Reverse the order of the path blocks, keeping the corner line and summary
    head, rest = text.split("Startpoint:", 1)
    body, tail = rest.split("worst slack", 1)
    blocks = ["Startpoint:" + block for block in body.split("Startpoint:")]
    return head + "".join(reversed(blocks)) + "worst slack" + tail


# Slack

def test_slack_known():
    setup, hold = sequencer_flow.read_slacks(case("sequencer_timing_slow.log"))
    print(f"\nsequencer_flow: setup {setup} ns, hold {hold} ns", flush=True)
    assert setup == pytest.approx(99.2777, abs=1e-6)
    assert hold == pytest.approx(0.3893, abs=1e-6)


def test_slack_negative():
    setup, hold = sequencer_flow.read_slacks(case("sequencer_timing_negative.log"))
    assert setup == pytest.approx(-0.25, abs=1e-6)
    assert hold == pytest.approx(-0.03, abs=1e-6)


def test_slack_worst_in_both_orders():
    text = case("sequencer_timing_unequal.log")
    reordered = reorder(text)
    assert reordered != text
    for version in (text, reordered):
        setup, hold = sequencer_flow.read_slacks(version)
        assert setup == pytest.approx(3.25, abs=1e-6)
        assert hold == pytest.approx(0.15, abs=1e-6)


@pytest.mark.parametrize(
    "name",
    [
        "sequencer_timing_swapped_sign.log",
        "sequencer_timing_no_hold.log",
        "sequencer_timing_garbled.log",
        "sequencer_timing_unconstrained.log",
    ],
)
def test_slack_rejects(name):
    with pytest.raises(ReportError):
        sequencer_flow.read_slacks(case(name))


def test_slack_rejects_summary_mismatch():
    text = case("sequencer_timing_slow.log").replace("worst slack max 99.2777", "worst slack max 9.2777")
    with pytest.raises(ReportError):
        sequencer_flow.read_slacks(text)


def test_slack_rejects_empty():
    with pytest.raises(ReportError):
        sequencer_flow.read_slacks("")


# Corner and antennas

def test_corner_known():
    corner, library = sequencer_flow.read_corner(case("sequencer_timing_slow.log"))
    assert (corner, library) == ("slow", "sg13g2_stdcell_slow_1p08V_125C")


def test_corner_missing():
    with pytest.raises(ReportError):
        sequencer_flow.read_corner(case("sequencer_timing_slow.log").split("\n", 1)[1])


def test_antennas():
    assert sequencer_flow.read_antenna_violations(case("sequencer_timing_slow.log")) == 0
    assert sequencer_flow.read_antenna_violations("[INFO ANT-0002] Found 3 net violations.\n") == 3
    with pytest.raises(ReportError):
        sequencer_flow.read_antenna_violations("")
    with pytest.raises(ReportError):
        sequencer_flow.read_antenna_violations("Found 0 net violations.\nFound 2 net violations.\n")


# Router

def test_route_clean():
    count = sequencer_flow.read_route_violations(case("sequencer_route_clean.log"), case("sequencer_route_clean.rpt"))
    assert count == 0


def test_route_dirty():
    count = sequencer_flow.read_route_violations(case("sequencer_route_dirty.log"), case("sequencer_route_dirty.rpt"))
    assert count == 2


def test_route_rejects():
    with pytest.raises(ReportError):
        sequencer_flow.read_route_violations(case("sequencer_route_unfinished.log"), "")
    with pytest.raises(ReportError):
        sequencer_flow.read_route_violations(case("sequencer_route_dirty.log"), case("sequencer_route_clean.rpt"))
    with pytest.raises(ReportError):
        sequencer_flow.read_route_violations("", "")


# KLayout DRC

def test_drc_clean():
    assert sequencer_flow.read_drc(case("sequencer_drc_clean.lyrdb"), case("sequencer_drc_clean.log")) == 0


def test_drc_dirty():
    assert sequencer_flow.read_drc(case("sequencer_drc_dirty.lyrdb"), case("sequencer_drc_dirty.log")) == 4


def test_drc_rejects():
    with pytest.raises(ReportError):
        sequencer_flow.read_drc(case("sequencer_drc_garbled.lyrdb"), case("sequencer_drc_dirty.log"))
    with pytest.raises(ReportError):
        sequencer_flow.read_drc(case("sequencer_drc_dirty.lyrdb"), case("sequencer_drc_clean.log"))
    with pytest.raises(ReportError):
        sequencer_flow.read_drc(case("sequencer_drc_clean.lyrdb"), "DRC: batch mode\n")


# Whole script

def run_script(slow, fast, route_report="sequencer_route_clean.rpt"):
    arguments = [
        sys.executable, str(SCRIPT),
        "--route-log", str(CASES / "sequencer_route_clean.log"),
        "--route-report", str(CASES / route_report),
        "--drc-report", str(CASES / "sequencer_drc_clean.lyrdb"),
        "--drc-log", str(CASES / "sequencer_drc_clean.log"),
        "--slow", str(CASES / slow),
        "--fast", str(CASES / fast),
    ]
    return subprocess.run(arguments, capture_output=True, text=True, timeout=60)


def test_script_figures():
    result = run_script("sequencer_timing_slow.log", "sequencer_timing_negative.log")
    print(f"\n{result.stdout}", flush=True)
    assert result.returncode == 0, result.stderr
    lines = set(result.stdout.splitlines())
    for line in (
        "violations = 0",
        "setup_slack_slow_ns = 99.2777",
        "hold_slack_slow_ns = 0.3893",
        "setup_slack_fast_ns = -0.2500",
        "hold_slack_fast_ns = -0.0300",
    ):
        assert line in lines


def test_script_rejects_swapped_corners():
    result = run_script("sequencer_timing_negative.log", "sequencer_timing_slow.log")
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_script_rejects_missing_report():
    result = run_script("sequencer_timing_slow.log", "sequencer_timing_negative.log", "sequencer_route_missing.rpt")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
