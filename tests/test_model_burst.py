"""Tests of the burst profile and its summary."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import burst  # noqa: E402
import fit  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_profile_known():
    print("test_model_burst: profile of 100 us bursts")
    points = burst.profile(100e-6)
    assert len(points) == 2 + 4 * burst.BURSTS
    assert np.array(points[1:5]) == pytest.approx(
        np.array([(0.2e-3, 10e-6), (0.205e-3, 500e-6), (0.3e-3, 500e-6), (0.305e-3, 10e-6)]), abs=1e-12)
    assert np.array(points[-4:-1]) == pytest.approx(
        np.array([(9.205e-3, 500e-6), (9.3e-3, 500e-6), (9.305e-3, 10e-6)]), abs=1e-12)
    assert points[-1] == (10e-3, 10e-6)
    times = [time for time, _ in points]
    assert times == sorted(times)


def test_profile_average_matches_duty():
    # a trapezoid of 100 us from edge start to edge start carries 100 us of full load
    time, load = np.array(burst.profile(100e-6)).T
    average = fit.window_average(time, load, (0, 10e-3))
    assert average == pytest.approx(10e-6 + 0.1 * 490e-6, rel=1e-9)


def test_burst_longer_than_its_period_fails():
    with pytest.raises(fit.FitError):
        burst.profile(0.9e-3)


def run(dips):
    time = np.linspace(0, 10e-3, 10001)
    vout = np.full_like(time, 1.2)
    for at, change in dips:
        vout[np.argmin(abs(time - at))] += change
    load = np.where((time % 1e-3) < 0.5e-3, 10e-6, 500e-6)
    return time, vout, load, -(load + 4e-6)


@pytest.mark.parametrize("dips", [[(1e-3, -0.05), (5e-3, -0.02), (6e-3, 0.04), (7e-3, 0.01)],
                                  [(1e-3, -0.02), (5e-3, -0.05), (6e-3, 0.01), (7e-3, 0.04)]])
def test_summary_takes_the_extremes(dips):
    print("test_model_burst: summary of a known run")
    result = burst.summarise(*run(dips))
    assert result["vout_min"] == pytest.approx(1.15)
    assert result["vout_max"] == pytest.approx(1.24)
    assert result["load_avg"] == pytest.approx(255e-6, rel=1e-3)
    assert result["vin_avg"] == pytest.approx(259e-6, rel=1e-3)


def test_short_run_fails():
    time, vout, load, vin_current = run([])
    keep = time < 9e-3
    with pytest.raises(fit.FitError):
        burst.summarise(time[keep], vout[keep], load[keep], vin_current[keep])


def test_figures_of_the_model_run(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model: running model_core\nundershoot_ratio = 0.0155\nundershoot_transistors_mv = 43.27\n"
                   "undershoot_model_mv = 43.44\niq_ua = 4.43\n")
    assert burst.read_figures(log)["undershoot_model_mv"] == 43.44
    log.write_text("undershoot_ratio = 0.0155\nundershoot_transistors_mv = 43.27\niq_ua = 4.43\n")
    with pytest.raises(fit.FitError):
        burst.read_figures(log)
    log.write_text("undershoot_ratio = none\nundershoot_transistors_mv = 43.27\nundershoot_model_mv = 43.44\n"
                   "iq_ua = 4.43\n")
    with pytest.raises(fit.FitError):
        burst.read_figures(log)
    with pytest.raises(fit.FitError):
        burst.read_figures(tmp_path / "missing.log")
