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


# Levenberg-Marquardt and EKV devices

def test_least_squares_finds_a_known_exponential():
    x = np.linspace(0, 1, 21)
    measured = 3.0 * np.exp(-2.0 * x)
    vector, error = fit.least_squares(lambda v: v[0] * np.exp(v[1] * x) - measured, [1.0, -1.0])
    assert vector == pytest.approx([3.0, -2.0], rel=1e-6)
    assert np.max(np.abs(error)) < 1e-9


def test_body_effect_in_weak_inversion():
    # with the source above the bulk, weak-inversion current falls by exp(-vsb (n - 1) / (n UT))
    params = {"is": 1e-6, "vt": 0.6, "n": 1.4}
    grounded = fit.ekv_current(params, 0.1, 1.0, UT)
    lifted = fit.ekv_current(params, 0.1, 1.0, UT, vsb=0.2)
    assert lifted / grounded == pytest.approx(math.exp(-0.2 * 0.4 / (1.4 * UT)), rel=0.01)


def test_diode_carries_nothing_at_zero_volts():
    params = {"is": 1e-6, "vt": 0.6, "n": 1.4}
    assert fit.ekv_current(params, 0.0, 0.0, UT) == 0
    assert fit.ekv_current(params, 0.8, 0.8, UT) > fit.ekv_current(params, 0.7, 0.7, UT) > 0


KNOWN_CG = {"is": 1.5e-6, "vt": 0.66, "n": 1.2}


def common_gate_sweeps(gates):
    """Source sweeps of a known common-gate device at each gate level, drain at 2.7 V."""
    source = np.tile(np.arange(0.0, 1.2, 0.01), len(gates))
    gate = np.repeat(gates, len(source) // len(gates))
    vgs, vds = gate - source, 2.7 - source
    return vgs, vds, source, fit.ekv_current(KNOWN_CG, vgs, vds, UT, vsb=source)


def test_common_gate_fit_with_body_effect():
    print("test_model: EKV fit of a common-gate device with its source lifted")
    vgs, vds, source, current = common_gate_sweeps([1.2, 1.35])
    params = fit.fit_ekv(vgs, vds, current, UT, (2e-8, 1e-4), 1e-6, vsb=source)
    for key, value in KNOWN_CG.items():
        assert params[key] == pytest.approx(value, rel=0.01), key


def test_common_gate_fit_without_body_effect_is_off():
    # the same data read as if the source sat on the bulk gives another slope factor
    vgs, vds, source, current = common_gate_sweeps([1.2, 1.35])
    params = fit.fit_ekv(vgs, vds, current, UT, (2e-8, 1e-4), 1e-6, rms_limit=1.0)
    assert abs(params["n"] - KNOWN_CG["n"]) > 0.05


def test_common_gate_fit_at_one_gate_level_fails():
    vgs, vds, source, current = common_gate_sweeps([1.2])
    with pytest.raises(fit.FitError):
        fit.fit_ekv(vgs, vds, current, UT, (2e-8, 1e-4), 1e-6, vsb=source)


# Load sense and adaptive bias

def test_sense_ratio_known():
    ipass = np.logspace(-6, -3, 31)
    isense = ipass / 375 + 1e-12
    assert fit.sense_ratio(ipass, isense, (30e-6, 1e-3)) == pytest.approx(375, rel=1e-3)
    assert fit.sense_ratio(ipass[::-1], isense[::-1], (30e-6, 1e-3)) == pytest.approx(375, rel=1e-3)


def test_sense_ratio_fails_without_points_or_with_a_dead_sense():
    ipass = np.logspace(-6, -3, 31)
    with pytest.raises(fit.FitError):
        fit.sense_ratio(ipass, ipass / 375, (2e-3, 3e-3))
    with pytest.raises(fit.FitError):
        fit.sense_ratio(ipass, np.zeros_like(ipass), (30e-6, 1e-3))


KNOWN_SENSE = {"ioffset": 60e-9, "knee": 0.04, "is": 30e-9, "vt": 0.45, "n": 1.1}


def test_sense_node_fit_known():
    print("test_model: sense node with a 60 nA offset leg")
    voltage = np.arange(0.001, 0.75, 0.002)
    current = fit.sense_node_current(KNOWN_SENSE, voltage, UT)
    params = fit.fit_sense_node(voltage, current, UT, (5e-9, 1e-5))
    assert params["ioffset"] == pytest.approx(60e-9, rel=0.02)
    assert params["vt"] == pytest.approx(0.45, abs=0.01)
    excess = current - params["ioffset"] * (1 - np.exp(-voltage / params["knee"]))
    assert excess[-1] == pytest.approx(current[-1] - 60e-9, rel=0.01)


def test_sense_node_that_falls_fails():
    voltage = np.arange(0.001, 0.75, 0.002)
    current = fit.sense_node_current(KNOWN_SENSE, voltage, UT)
    with pytest.raises(fit.FitError):
        fit.fit_sense_node(voltage, current[::-1], UT, (5e-9, 1e-5))


def test_capped_known():
    assert fit.capped(1e-9, 8.0, 12e-6, 4.0) == pytest.approx(8e-9, rel=1e-6)
    assert fit.capped(1.5e-6, 8.0, 12e-6, 4.0) == pytest.approx(12e-6 / 2 ** 0.25, rel=1e-9)
    assert fit.capped(1e-3, 8.0, 12e-6, 4.0) == pytest.approx(12e-6, rel=1e-6)
    assert fit.capped(-1e-6, 8.0, 12e-6, 4.0) == 0


def test_capped_fit_known():
    print("test_model: mirror of gain 8 into a 12 uA ceiling")
    current = np.linspace(0, 3e-6, 61)
    added = fit.capped(current, 8.0, 12e-6, 3.0) - fit.capped(0.1e-6, 8.0, 12e-6, 3.0)
    result = fit.fit_capped(current, added, 0.1e-6)
    assert result["gain"] == pytest.approx(8.0, rel=0.01)
    assert result["ceiling"] == pytest.approx(12e-6, rel=0.01)
    assert result["sharpness"] == pytest.approx(3.0, rel=0.05)


@pytest.mark.parametrize("added", [np.zeros(20), -np.linspace(0, 1e-6, 20)])
def test_capped_fit_of_a_dead_or_reversed_mirror_fails(added):
    with pytest.raises(fit.FitError):
        fit.fit_capped(np.linspace(0, 1e-6, 20), added)


# Fast paths

def falling_sweep():
    """A falling path whose common-gate device gives 10 uA e-fold per 50 mV below 0.5 V and whose diode
    gives 1 uA e-fold per 50 mV above 0.5 V, with a pass-gate source that also carries 3 nA of other current."""
    source = np.arange(0.0, 1.3, 0.01)
    common_gate = 1e-5 * np.exp((0.5 - source) / 0.05) * (source < 1.2)
    diode = 1e-6 * np.exp((source - 0.5) / 0.05)
    return source, common_gate, diode, common_gate - diode, 3e-9 - common_gate


@pytest.mark.parametrize("reverse", [False, True])
def test_falling_path_known(reverse):
    source, common_gate, diode, source_current, gate_current = falling_sweep()
    order = slice(None, None, -1) if reverse else slice(None)
    swept, found_common_gate, found_diode = fit.falling_path(source[order], source_current[order],
                                                             gate_current[order])
    assert list(swept) == pytest.approx(list(source))
    assert found_common_gate == pytest.approx(common_gate, abs=1e-15)
    assert found_diode == pytest.approx(diode, rel=1e-9)


def test_falling_path_with_a_swapped_sign_fails():
    source, _, _, source_current, gate_current = falling_sweep()
    with pytest.raises(fit.FitError):
        fit.falling_path(source, source_current, -gate_current)


def rising_sweep(level):
    """A rising path whose common-gate current is zero where its source meets the pass gate at level."""
    source = np.arange(2.0, 3.3, 0.01)
    common_gate = 1e-6 * np.sinh((source - level) / 0.05)
    diode = 1e-6 * np.exp((3.3 - source - 0.5) / 0.05)
    return source, common_gate, diode, diode - common_gate, common_gate - 4e-9


@pytest.mark.parametrize("level", [2.5, 2.75])
def test_rising_path_known(level):
    source, common_gate, diode, source_current, gate_current = rising_sweep(level)
    _, found_common_gate, found_diode = fit.rising_path(source[::-1], source_current[::-1], gate_current[::-1],
                                                        level)
    assert found_common_gate == pytest.approx(common_gate, rel=1e-6, abs=1e-12)
    assert found_diode == pytest.approx(diode, rel=1e-6, abs=1e-12)


def test_rising_path_off_its_sweep_fails():
    source, _, _, source_current, gate_current = rising_sweep(2.75)
    with pytest.raises(fit.FitError):
        fit.rising_path(source, source_current, gate_current, 3.5)
    with pytest.raises(fit.FitError):
        fit.rising_path(source, -source_current, -gate_current, 2.75)


KNOWN_LINE = {"is": 0.15e-6, "vt": 1.3, "n": 2.7}


def gate_line(rest):
    """Voltage of a known stack against forced current, a fine and a coarse sweep joined."""
    injected = np.concatenate([np.arange(0, 100e-9, 1e-9), np.arange(100e-9, 2e-6, 20e-9)])
    grid = np.linspace(0.5, 2.5, 20001)
    voltage = np.interp(rest + injected, fit.ekv_current(KNOWN_LINE, grid, grid, UT), grid)
    return voltage, injected


@pytest.mark.parametrize("rest", [12e-9, 25e-9])
def test_gate_line_fit_known(rest):
    print(f"test_model: gate line at {1e9 * rest:.0f} nA of rest current")
    voltage, injected = gate_line(rest)
    params = fit.fit_gate_line(voltage, injected, UT, (1e-10, 1e-5))
    assert params["rest"] == pytest.approx(rest, rel=0.02)
    assert params["vt"] == pytest.approx(1.3, abs=0.01)
    assert params["n"] == pytest.approx(2.7, rel=0.01)


def test_gate_line_that_falls_fails():
    voltage, injected = gate_line(25e-9)
    with pytest.raises(fit.FitError):
        fit.fit_gate_line(voltage[::-1].copy(), injected, UT, (1e-10, 1e-5))


def test_power_law_known():
    assert fit.power_law([0.5e-6, 1e-6, 2e-6], [20e3, 20e3 / 2 ** 0.5, 10e3]) == pytest.approx(-0.5)
    assert fit.power_law([2e-6, 0.5e-6], [8e-6, 2e-6]) == pytest.approx(1.0)
    for x, y in (([1e-6], [1.0]), ([1e-6, 2e-6], [1.0, -1.0]), ([1e-6, 1e-6], [1.0, 2.0])):
        with pytest.raises(fit.FitError):
            fit.power_law(x, y)


# Tail coupling

def tail_response(frequency, conductance, capacitance, direct, tau, pair_current=1.0):
    """Tail voltage and pass-gate current for a unit current drawn from the tail."""
    omega = 2 * math.pi * frequency
    voltage = -1 / (conductance + 1j * omega * capacitance)
    pair = -conductance * voltage * pair_current
    return voltage, pair * (-direct + (1 - direct) / (1 + 1j * omega * tau))


def test_tail_admittance_known():
    frequency = np.logspace(4, 8, 81)
    voltage, _ = tail_response(frequency, 66e-6, 0.25e-12, 0.5, 20e-9)
    result = fit.tail_admittance(frequency, voltage)
    assert result["conductance"] == pytest.approx(66e-6, rel=1e-6)
    assert result["capacitance"] == pytest.approx(0.25e-12, rel=1e-6)
    for bad in (-voltage, np.zeros_like(voltage)):
        with pytest.raises(fit.FitError):
            fit.tail_admittance(frequency, bad)


@pytest.mark.parametrize("level", [-3.0, -1.2, 0.7])
def test_pair_spec_known(level):
    spec = 26e-6
    softplus = math.log1p(math.exp(level))
    current = spec * softplus ** 2
    conductance = spec * softplus / (1 + math.exp(-level)) / UT
    assert fit.pair_spec(current, conductance, UT) == pytest.approx(spec, rel=1e-6)
    assert fit.pair_spec(current, 0.5 * conductance, UT) < spec / 1.5
    with pytest.raises(fit.FitError):
        fit.pair_spec(current, 1.01 * current / UT, UT)
    with pytest.raises(fit.FitError):
        fit.pair_spec(-current, conductance, UT)


@pytest.mark.parametrize("direct, tau", [(0.5, 20e-9), (0.4, 8e-9)])
def test_mirror_lag_known(direct, tau):
    frequency = np.logspace(4, 8, 81)
    voltage, gate = tail_response(frequency, 66e-6, 0.25e-12, direct, tau)
    result = fit.mirror_lag(frequency, gate, -66e-6 * voltage)
    assert result["direct"] == pytest.approx(direct, abs=1e-4)
    assert result["tau"] == pytest.approx(tau, rel=1e-3)


def test_mirror_lag_with_a_swapped_sign_or_too_few_points_fails():
    frequency = np.logspace(4, 8, 81)
    voltage, gate = tail_response(frequency, 66e-6, 0.25e-12, 0.5, 20e-9)
    with pytest.raises(fit.FitError):
        fit.mirror_lag(frequency, -gate, -66e-6 * voltage)
    with pytest.raises(fit.FitError):
        fit.mirror_lag(frequency[:4], gate[:4], -66e-6 * voltage[:4])


def write_complex(path, x, columns):
    path.write_text("".join(" ".join(f"{x[row]:.12e} {column[row].real:.12e} {column[row].imag:.12e}"
                                     for column in columns) + "\n" for row in range(len(x))))


def test_tail_fit_of_a_known_block(tmp_path):
    print("test_model: a tail at 2 and 12 uA with the mirror lag falling from 20 to 10 ns")
    frequency = np.logspace(4, 8, 81)
    spec = 26e-6
    rows = {}
    for label, level, tau in (("low", -1.2, 20e-9), ("high", 0.5, 10e-9)):
        softplus = math.log1p(math.exp(level))
        current = spec * softplus ** 2
        conductance = spec * softplus / (1 + math.exp(-level)) / UT
        voltage, gate = tail_response(frequency, conductance, 0.3e-12, 0.5, tau)
        write_complex(tmp_path / f"model_adapt_tail_{label}.txt", frequency, [voltage, gate])
        rows[label] = current
    bench = model.Bench.__new__(model.Bench)
    bench.folder = tmp_path
    found = {"tail_low": [(0.36, rows["low"])], "tail_high": [(0.30, rows["high"])]}
    values = {}
    model.fit_tail(bench, found, values, UT)
    assert values["vtail"] == 0.36
    assert values["is_pair"] == pytest.approx(spec, rel=1e-4)
    assert values["tail_direct"] == pytest.approx(0.5, abs=1e-3)
    assert values["ctail_block"] == pytest.approx(0.3e-12, rel=1e-4)
    assert values["tau_mirror_low"] == pytest.approx(20e-9, rel=1e-3)
    expected = math.log(2) / math.log(rows["high"] / rows["low"])
    assert values["tau_exponent"] == pytest.approx(expected, rel=1e-3)
    del found["tail_high"]
    with pytest.raises(fit.FitError):
        model.fit_tail(bench, found, {}, UT)


def test_switch_fit_of_a_known_device(tmp_path):
    print("test_model: a tail switch of is 18 uA, vt 0.64 V and n 1.23")
    known = {"is": 18e-6, "vt": 0.64, "n": 1.23}
    vout = np.arange(0, 1.5001, 5e-3)
    for name, level in (("model_fast_switch.txt", 0.35), ("model_fast_switch_wide.txt", 0.25)):
        current = fit.ekv_current(known, vout - level, 0.4 - level, UT, level)
        write_wrdata(tmp_path / name, vout, [current])
    bench = model.Bench.__new__(model.Bench)
    bench.folder = tmp_path
    found = {"switch_levels": [(0.4, 0.35, 0.25)], "coupling_tail": [(7.0e-12,)], "node_ct": [(7.01e-12,)],
             "node_tail": [(40e-15,)]}
    values = {}
    model.fit_switch(bench, found, values, UT)
    assert values["is_sw"] == pytest.approx(18e-6, rel=1e-3)
    assert values["vt_sw"] == pytest.approx(0.64, abs=1e-3)
    assert values["n_sw"] == pytest.approx(1.23, rel=1e-3)
    assert values["cct"] == 7.0e-12
    assert values["cct_node"] == pytest.approx(10e-15)
    (tmp_path / "model_fast_switch_wide.txt").unlink()
    with pytest.raises(fit.FitError):
        model.fit_switch(bench, found, {}, UT)
    write_wrdata(tmp_path / "model_fast_switch_wide.txt", vout, [vout])
    found["node_ct"] = [(6.9e-12,)]
    with pytest.raises(fit.FitError):
        model.fit_switch(bench, found, {}, UT)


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


@pytest.mark.parametrize("dips", [[(20.1e-6, 0.15), (20.3e-6, 0.1)], [(20.1e-6, 0.1), (20.3e-6, 0.15)]])
def test_fast_undershoot_takes_the_lowest_dip(dips):
    time = np.arange(0, 40e-6, 1e-9)
    vout = np.full_like(time, 1.2)
    for at, depth in dips + [(30.2e-6, -0.1), (10e-6, 0.3)]:
        vout -= depth * np.clip(1 - np.abs(time - at) / 50e-9, 0, None)
    result = fit.undershoot(time, vout, model.FAST_SETTLED, model.FAST_STEP)
    assert result["undershoot_mv"] == pytest.approx(150, abs=1e-6)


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

def test_held_levels_known():
    found = {"rest": [(0.55, 2.85, 1.22, 2.14, -7e-9)]}
    tokens = model.held_levels(found, 3.3)
    assert tokens["@SN@"] == "0.55" and tokens["@GATE_P@"] == "2.14"
    assert float(tokens["@GATE_N_STEP@"]) == pytest.approx(1.22 + model.GATE_STEP)
    assert float(tokens["@GATE_P_STEP@"]) == pytest.approx(2.14 - model.GATE_STEP)
    assert float(tokens["@SN_HIGH@"]) == pytest.approx(1.32 + model.GATE_STEP)
    assert float(tokens["@SP_LOW@"]) == pytest.approx(2.04 - model.GATE_STEP)


@pytest.mark.parametrize("found", [{}, {"rest": [(0.55, 2.85, 1.22, 2.14)]},
                                   {"rest": [(1.3, 2.85, 1.22, 2.14, 0.0)]},
                                   {"rest": [(0.55, 2.85, 1.22, 2.14, 0.0), (0.55, 2.85, 1.22, 2.14, 0.0)]}])
def test_bad_rest_levels_fail(found):
    with pytest.raises(fit.FitError):
        model.held_levels(found, 3.3)


def test_injection_sweeps_are_joined(tmp_path):
    bench = model.Bench.__new__(model.Bench)
    bench.folder = tmp_path
    (tmp_path / "model_fast_gate_n_fine.txt").write_text(
        "".join(f" {index * 1e-9:e} {1 + index * 1e-3:e}\n" for index in range(101)))
    (tmp_path / "model_fast_gate_n.txt").write_text(
        "".join(f" {index * 20e-9:e} {1 + index * 20e-3:e}\n" for index in range(101)))
    injected, voltage = model.read_injection(bench, "n")
    assert len(injected) == 101 + 95
    assert np.all(np.diff(injected) > 0)
    assert voltage == pytest.approx(1 + injected * 1e6)


def test_missing_injection_sweep_fails(tmp_path):
    bench = model.Bench.__new__(model.Bench)
    bench.folder = tmp_path
    with pytest.raises(fit.FitError):
        model.read_injection(bench, "p")


def write_wrdata(path, x, columns):
    path.write_text("".join(" ".join(f"{x[row]:.12e} {column[row]:.12e}" for column in columns) + "\n"
                            for row in range(len(x))))


def test_adaptive_fit_of_a_known_block(tmp_path):
    print("test_model: ldo_adapt with a sense ratio of 375 and a tail gain of 8")
    ipass = np.logspace(-7, np.log10(2e-3), 181)
    isense = ipass / 375
    grid = np.linspace(0, 1.2, 120001)
    node = np.interp(isense, fit.sense_node_current(KNOWN_SENSE, grid, UT), grid)
    excess = fit.ekv_current(KNOWN_SENSE, node, node, UT)
    tail = 2e-6 + fit.capped(excess, 8.0, 12e-6, 4.0)
    replica = 0.48e-6 + fit.capped(excess, 1.3, 1e-6, 3.0)
    write_wrdata(tmp_path / "model_adapt_dc.txt", -np.linspace(0.3, 1.2, 181),
                 [ipass, isense, node, tail, replica])
    bench = model.Bench.__new__(model.Bench)
    bench.folder = tmp_path
    found = {"sensepoint": [(0.55, 10e-6), (0.65, 100e-6), (0.8, 500e-6)],
             "sensecap": [(0.55, 0.3e-12), (0.65, 0.4e-12), (0.8, 0.5e-12)]}
    values = {}
    model.fit_adapt(bench, found, values, UT)
    assert values["sense_ratio"] == pytest.approx(375, rel=1e-3)
    assert values["ioffset"] == pytest.approx(60e-9, rel=0.03)
    assert values["ktail"] == pytest.approx(8.0, rel=0.03)
    assert values["tail_ceiling"] == pytest.approx(12e-6, rel=0.03)
    assert values["krep"] == pytest.approx(1.3, rel=0.03)
    assert values["csense"] == pytest.approx(0.4e-12, rel=1e-9)
    index = int(np.argmin(np.abs(ipass - 500e-6)))
    assert values["tail_added_500u"] == pytest.approx(tail[index] - tail[np.argmin(np.abs(ipass - 10e-6))])
    del found["sensecap"]
    with pytest.raises(fit.FitError):
        model.fit_adapt(bench, found, {}, UT)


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
