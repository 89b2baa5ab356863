"""Tests of the model's fit and load-step measurement."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import fit  # noqa: E402
import model  # noqa: E402

CASES = Path(__file__).parent / "cases"
UT = fit.thermal_voltage(27)


# Readers

def test_wrdata_is_read():
    print("test_model: reading a known wrdata file")
    time, (vout, ctl) = fit.read_real(CASES / "model_wrdata_ok.txt", 2)
    assert list(time) == [0, 1e-6, 2e-6]
    assert list(vout) == [1.2, 1.15, 1.1]
    assert list(ctl) == [1e-5, 2e-5, 3e-5]


def test_complex_wrdata_is_read():
    frequency, (current,) = fit.read_complex(CASES / "model_wrdata_ac.txt", 1)
    assert list(frequency) == [1e5, 1e6]
    assert current[1] == 4e-6 - 5e-6j


@pytest.mark.parametrize("case", ["garbled", "short", "nan", "empty", "missing"])
def test_bad_wrdata_fails(case):
    print(f"test_model: reading the {case} wrdata case")
    with pytest.raises(fit.FitError):
        fit.read_real(CASES / f"model_wrdata_{case}.txt", 2)


def test_wrdata_with_other_column_count_fails():
    with pytest.raises(fit.FitError):
        fit.read_real(CASES / "model_wrdata_ok.txt", 1)


def test_fit_lines_are_read():
    found = fit.read_fit_lines(CASES / "model_fit_ok.log")
    assert fit.scalar(found, "tail_a") == 1.94776e-6
    assert fit.scalar(found, "vsg_v") == 0.6
    assert found["point"] == [(0.5, 4.03712e-6), (0.6, 3.89409e-5)]
    with pytest.raises(fit.FitError):
        fit.scalar(found, "rsink_a")


@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_bad_fit_log_fails(case):
    with pytest.raises(fit.FitError):
        fit.read_fit_lines(CASES / f"model_fit_{case}.log")


def test_value_printed_twice_fails():
    with pytest.raises(fit.FitError):
        fit.scalar(fit.read_fit_lines(CASES / "model_fit_twice.log"), "tail_a")


# First stage

def tanh_stage(offset, gm1=25e-6, tail=2e-6):
    vfb = np.arange(0.8, 1.2001, 0.005)
    return vfb, tail * np.tanh(gm1 * (vfb - fit.VREF - offset) / tail)


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_first_stage_known(offset):
    print(f"test_model: first stage with {1e3 * offset:+.0f} mV offset")
    vfb, current = tanh_stage(offset)
    stage = fit.first_stage(vfb, current)
    assert stage["gm1"] == pytest.approx(25e-6, rel=0.02)
    assert stage["vos1"] == pytest.approx(offset, abs=0.2e-3)
    assert stage["source_max"] == pytest.approx(2e-6 * math.tanh(25e-6 * (0.2 - offset) / 2e-6), rel=1e-9)
    assert stage["sink_max"] == pytest.approx(2e-6 * math.tanh(25e-6 * (0.2 + offset) / 2e-6), rel=1e-9)


def test_first_stage_reversed_sweep_gives_the_same():
    vfb, current = tanh_stage(2e-3)
    forward = fit.first_stage(vfb, current)
    backward = fit.first_stage(vfb[::-1], current[::-1])
    assert backward == pytest.approx(forward)


def test_first_stage_with_swapped_sign_fails():
    vfb, current = tanh_stage(0)
    with pytest.raises(fit.FitError):
        fit.first_stage(vfb, -current)


def test_first_stage_without_crossing_fails():
    vfb, current = tanh_stage(0)
    with pytest.raises(fit.FitError):
        fit.first_stage(vfb, current + 3e-6)


# Compensation branch

def branch(frequency, resistance, capacitance):
    return 1 / (resistance + 1 / (2j * math.pi * frequency * capacitance))


def test_series_rc_known():
    print("test_model: series RC of 22 kOhm and 10 pF")
    frequency = np.logspace(2, 7, 51)
    result = fit.series_rc(frequency, branch(frequency, 22e3, 10e-12))
    assert result["rc"] == pytest.approx(22e3, rel=1e-3)
    assert result["cc"] == pytest.approx(10e-12, rel=1e-3)


def test_series_rc_outside_band_fails():
    frequency = np.array([100.0, 1e3])
    with pytest.raises(fit.FitError):
        fit.series_rc(frequency, branch(frequency, 22e3, 10e-12))


def test_node_capacitance_known():
    frequency = np.logspace(4, 7, 31)
    assert fit.node_capacitance(frequency, 2j * math.pi * frequency * 0.5e-12 + 1e-6, (1e5, 1e6)) == \
        pytest.approx(0.5e-12, rel=1e-9)


def test_output_conductance_takes_the_lowest_frequency():
    frequency = np.array([1e6, 100.0, 1e3])
    admittance = np.array([5e-6, 7e-9, 2e-8]) + 1j
    assert fit.output_conductance(frequency, admittance) == 7e-9
    with pytest.raises(fit.FitError):
        fit.output_conductance(frequency, -admittance)


@pytest.mark.parametrize("peaks", [(6e-6, 3e-6), (3e-6, 6e-6)])
def test_current_limit_takes_the_highest_peak(peaks):
    time = np.linspace(0, 3e-6, 301)
    current = np.full_like(time, 0.1e-6)
    current[(time > 1.05e-6) & (time < 1.1e-6)] += peaks[0]
    current[(time > 2.0e-6) & (time < 2.1e-6)] += peaks[1]
    assert fit.current_limit(time, current, 1e-6) == pytest.approx(6e-6)


# Pass device

KNOWN_PASS = {"is": 40e-6, "vt": 0.58, "n": 1.35, "lambda": 0.06}


def test_pass_fit_known():
    print("test_model: EKV fit of a known pass device")
    vsg = np.tile(np.arange(0.3, 1.2, 0.005), 3)
    vsd = np.repeat([2.2, 2.1, 2.0], len(vsg) // 3)
    params = fit.fit_pass(vsg, vsd, fit.ekv_current(KNOWN_PASS, vsg, vsd, UT), UT)
    for key, value in KNOWN_PASS.items():
        assert params[key] == pytest.approx(value, rel=0.01), key
    assert params["rms"] < 1e-4


def test_pass_fit_of_too_few_points_fails():
    vsg = np.array([0.3, 0.35, 0.4])
    with pytest.raises(fit.FitError):
        fit.fit_pass(vsg, np.full(3, 2.1), fit.ekv_current(KNOWN_PASS, vsg, 2.1, UT), UT)


def test_weak_inversion_gm():
    # deep in weak inversion the EKV current is exponential, so gm = ID / (n UT)
    params = {"is": 10e-3, "vt": 0.6, "n": 1.4, "lambda": 0.0}
    vsg, gm, gds = fit.pass_small_signal(params, 1e-6, 2.0, UT)
    assert fit.ekv_current(params, vsg, 2.0, UT) == pytest.approx(1e-6, rel=1e-6)
    assert gm == pytest.approx(1e-6 / (1.4 * UT), rel=0.01)
    assert gds == pytest.approx(0, abs=1e-12)


def test_gds_follows_lambda():
    params = dict(KNOWN_PASS)
    _, _, gds = fit.pass_small_signal(params, 500e-6, 2.1, UT)
    assert gds == pytest.approx(500e-6 * 0.06 / (1 + 0.06 * 2.1), rel=0.01)


def test_unreachable_current_fails():
    with pytest.raises(fit.FitError):
        fit.gate_voltage({"is": 1e-12, "vt": 0.6, "n": 1.4, "lambda": 0.0}, 1e-3, 2.0, UT)


def test_interpolation_on_log_current():
    rows = [(1e-6, 1.0, 10.0), (100e-6, 3.0, 30.0)]
    assert fit.at_current(rows, 10e-6) == pytest.approx([2.0, 20.0])
    assert fit.at_current(rows[::-1], 10e-6) == pytest.approx([2.0, 20.0])
    with pytest.raises(fit.FitError):
        fit.at_current(rows, 1e-3)


def test_mean_between_known():
    rows = [(0.4, 1.0), (0.6, 3.0), (1.0, 3.0)]
    assert fit.mean_between(rows, 0.4, 0.6) == pytest.approx(2.0, rel=1e-6)
    assert fit.mean_between(rows[::-1], 0.4, 1.0) == pytest.approx((0.2 * 2 + 0.4 * 3) / 0.6, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.mean_between(rows, 0.6, 0.4)


# Load step

def step_waveform(dips):
    """1.2 V with a dip of the given depth at each time, every dip 1 us wide."""
    time = np.arange(0, 150e-6, 0.05e-6)
    vout = np.full_like(time, 1.2)
    for at, depth in dips:
        vout -= depth * np.clip(1 - np.abs(time - at) / 1e-6, 0, None)
    return time, vout


@pytest.mark.parametrize("dips", [[(42e-6, 0.05), (60e-6, 0.03)], [(42e-6, 0.03), (60e-6, 0.05)]])
def test_undershoot_takes_the_lowest_dip(dips):
    print("test_model: undershoot of two dips, deeper", "first" if dips[0][1] > dips[1][1] else "second")
    time, vout = step_waveform(dips + [(20e-6, 0.5), (120e-6, 0.5)])
    result = fit.undershoot(time, vout)
    assert result["vstart"] == pytest.approx(1.2, abs=1e-9)
    assert result["undershoot_mv"] == pytest.approx(50, abs=1e-6)


def test_undershoot_against_a_moved_start():
    time, vout = step_waveform([(50e-6, 0.04)])
    vout = vout + 0.01 * (time < 40e-6) * (time > 30e-6)
    assert fit.undershoot(time, vout)["undershoot_mv"] == pytest.approx(50, abs=0.05)


def test_window_average_of_a_ramp():
    time = np.linspace(0, 100e-6, 7)
    assert fit.window_average(time, time * 1e4, (30e-6, 40e-6)) == pytest.approx(0.35)


def test_short_run_fails():
    time, vout = step_waveform([])
    keep = time < 80e-6
    with pytest.raises(fit.FitError):
        fit.undershoot(time[keep], vout[keep])


def test_time_that_steps_back_fails():
    time, vout = step_waveform([])
    time[100] = time[99]
    with pytest.raises(fit.FitError):
        fit.undershoot(time, vout)


def test_ratio_known():
    assert fit.undershoot_ratio(55, 50) == pytest.approx(0.4)
    assert fit.undershoot_ratio(45, 50) == pytest.approx(0.4)
    assert fit.undershoot_ratio(100, 50) == pytest.approx(4.0)
    assert fit.undershoot_ratio(12, 20) == pytest.approx(0.8)
    assert fit.undershoot_ratio(20, 12) == pytest.approx(0.8)
    with pytest.raises(fit.FitError):
        fit.undershoot_ratio(float("nan"), 50)


# Model card

def test_model_card_lists_every_parameter():
    params = {key: 1.0 for key in fit.CARD_ORDER}
    params["cl"] = 50e-12
    card = fit.model_card("fitted", params)
    assert card.startswith(".model fitted nitidrail_model ")
    assert " cl=5e-11 " in card
    del params["rc"]
    with pytest.raises(fit.FitError):
        fit.model_card("fitted", params)
    params["rc"] = float("inf")
    with pytest.raises(fit.FitError):
        fit.model_card("fitted", params)


# Bench driver

def test_bench_outside_signoff_fails():
    with pytest.raises(fit.FitError):
        model.Bench({})


def test_failed_ngspice_run_fails(tmp_path):
    print("test_model: a deck with a bad line")
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27"}
    bench = model.Bench(environment)
    bench.templates = tmp_path
    (tmp_path / "bad.sp").write_text("* bad deck\n.include @HEADER@\nv1 a 0 dc 1\nr1 a 0\n"
                                     ".control\nop\nprint v(a)\n.endc\n.end\n")
    with pytest.raises(fit.FitError):
        bench.run("bad")
    (tmp_path / "good.sp").write_text("* good deck\n.include @HEADER@\nv1 a 0 dc 1\nr1 a 0 1k\n"
                                      ".control\nop\nlet va = v(a)\necho \"fit va $&va\"\n.endc\n.end\n")
    assert fit.scalar(fit.read_fit_lines(bench.run("good")), "va") == 1.0
