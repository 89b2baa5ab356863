"""Tests of the compiled Verilog-A model against its own equations."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

CASES = Path(__file__).parent / "cases"
UT = fit.thermal_voltage(27)

# a typical-corner fit, rounded
TYPICAL = {"rbias": 623.6e3, "ibias_nom": 1e-6, "iq_other": 0.0, "itail": 1.95e-6, "itail_boost": 3.83e-6,
           "gm1": 25.6e-6, "vos1": 0.07e-3, "go1": 7.1e-9, "vsg1": 0.6, "cpg": 0.54e-12, "cc": 10e-12,
           "rc": 22.8e3, "rc_boost": 11.2e3, "ilim": 6.4e-6, "is": 46.7e-6, "vt": 0.579, "n": 1.345,
           "lambda": 0.061, "cgd": 0.15e-12, "cl": 50e-12, "rtop": 199.7e3, "rbot": 998.6e3, "grep": 0.4e-6,
           "sense_ratio": 378.5, "ioffset": 64.3e-9, "offset_knee": 0.051, "is_sense": 24.3e-9, "vt_sense": 0.453,
           "n_sense": 0.63, "csense": 0.39e-12, "ktail": 7.78, "tail_ceiling": 11.4e-6, "tail_sharpness": 20.0,
           "krep": 1.31, "rep_ceiling": 0.98e-6, "rep_sharpness": 2.94, "irep": 0.48e-6, "rc_exponent": 0.53,
           "ilim_exponent": 0.78, "gm1_exponent": 0.79}

# the fast paths of the same fit
FAST = {"cf": 3.0e-12, "csn": 18e-15, "is_dn": 0.461e-6, "vt_dn": 0.584, "n_dn": 1.36, "is_cgn": 1.68e-6,
        "vt_cgn": 0.611, "n_cgn": 1.246, "ifeed_n": 17.8e-9, "is_gn": 0.145e-6, "vt_gn": 1.311, "n_gn": 2.656,
        "cgn": 15.4e-15, "cgs_n": 8.1e-15, "km": 0.0702, "lim_m": 0.368e-6, "sharp_m": 1.28, "cu": 6.0e-12,
        "csp": 50e-15, "is_dp": 5.6e-6, "vt_dp": 0.588, "n_dp": 1.368, "is_cgp": 1.54e-6, "vt_cgp": 0.613,
        "n_cgp": 1.391, "ileg_p": 11.4e-9, "is_gp": 0.436e-6, "vt_gp": 1.365, "n_gp": 2.766, "cgp": 22.5e-15,
        "cgs_p": 2.9e-15, "kn": 0.0752, "lim_n": 0.467e-6, "sharp_n": 2.25}

# the tail coupling of the same fit
TAIL = {"cct": 7.0e-12, "cct_node": 6.5e-15, "is_sw": 18.2e-6, "vt_sw": 0.637, "n_sw": 1.229, "vtail": 0.36,
        "ctail": 0.29e-12, "is_pair": 26.4e-6, "tail_direct": 0.5, "tau_mirror": 19.3e-9, "tau_exponent": 0.27}


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    output = tmp_path_factory.mktemp("osdi") / "nitidrail.osdi"
    print("test_model_va: compiling model/nitidrail.va")
    done = subprocess.run(["openvaf", str(ROOT / "model" / "nitidrail.va"), "-o", str(output)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and output.is_file(), done.stdout + done.stderr
    return output


def simulate(folder, case, osdi, params, **tokens):
    text = (CASES / case).read_text()
    fields = " ".join(f"{key}={value:.10g}" for key, value in params.items())
    replace = {"@OSDI@": str(osdi), "@ROOT@": str(ROOT), "@PARAMS@": fields}
    replace.update({f"@{key.upper()}@": str(value) for key, value in tokens.items()})
    for token, value in replace.items():
        text = text.replace(token, value)
    (folder / case).write_text(text)
    print("test_model_va: running ngspice on", case)
    done = subprocess.run(["ngspice", "-b", case], cwd=folder, capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    assert done.returncode == 0 and "error" not in output.lower(), output[-3000:]
    (folder / (case + ".log")).write_text(output)
    return folder / (case + ".log")


# Load step into an RC output

def rc_case(capacitance):
    """A pass device pinned at VSG 1.0 V by a large first-stage conductance, which carries 1 mA, into a
    1 kOhm divider and the given output capacitor."""
    params = {"go1": 1.0, "vsg1": 1.0, "vt": 0.5, "n": 1.5, "lambda": 0.0, "cc": 1e-18, "cpg": 0.0, "cgd": 0.0,
              "cl": capacitance, "rtop": 200.0, "rbot": 800.0, "grep": 0.0}
    pinch = (1.0 - params["vt"]) / params["n"]
    params["is"] = 1e-3 / math.log1p(math.exp(pinch / (2 * UT))) ** 2
    return params


def rc_answer(capacitance, at):
    """vout of the RC output under the ramped load, 10 to 500 uA from 40 to 45 us, held to 85 us."""
    resistance, tau, ramp = 1e3, 1e3 * capacitance, 5e-6
    rate = 490e-6 / ramp
    start = (1e-3 - 10e-6) * resistance

    def during(elapsed):
        return start - resistance * rate * (elapsed - tau * (1 - math.exp(-elapsed / tau)))

    if at <= 40e-6:
        return start
    if at <= 45e-6:
        return during(at - 40e-6)
    final = start - 490e-6 * resistance
    return final + (during(ramp) - final) * math.exp(-(at - 45e-6) / tau)


@pytest.mark.parametrize("capacitance", [2e-9, 4e-9])
def test_rc_load_step(tmp_path, osdi, capacitance):
    simulate(tmp_path, "model_va_step.sp", osdi, rc_case(capacitance))
    time, (vout, _) = fit.read_real(tmp_path / "model_va_step.txt", 2)
    result = fit.undershoot(time, vout)
    expected = rc_answer(capacitance, 0) - rc_answer(capacitance, 85e-6)
    print(f"test_model_va: {1e12 * capacitance:.0f} pF, undershoot {result['undershoot_mv']:.2f} mV,"
          f" expected {1e3 * expected:.2f} mV")
    assert result["vstart"] == pytest.approx(rc_answer(capacitance, 0), abs=1e-3)
    assert result["undershoot_mv"] == pytest.approx(1e3 * expected, rel=0.005)
    for at in (42e-6, 45e-6, 47e-6):
        assert float(vout[abs(time - at).argmin()]) == pytest.approx(rc_answer(capacitance, at), abs=2e-3)


# Slew of the first stage

def slew_answer(params, boost):
    """Rise time of the pass gate from 1 V to 2 V once vfb is 100 mV above vref: the mirror sources its
    share of the tail, the pair sinks the rest, and the difference charges cpg."""
    tail = params["itail_boost"] if boost else params["itail"]
    share = math.tanh(params["gm1"] * 0.1 / params["itail"])
    return params["cpg"] / (tail * share)


@pytest.mark.parametrize("boost", [0, 1])
def test_first_stage_slew(tmp_path, osdi, boost):
    params = {"itail": 2e-6, "itail_boost": 4e-6, "gm1": 25e-6, "vos1": 0.0, "go1": 0.0, "cpg": 1e-12,
              "is": 1e-15, "cc": 1e-18, "cgd": 0.0}
    simulate(tmp_path, "model_va_slew.sp", osdi, params, boost=1.2 * boost)
    time, (gate,) = fit.read_real(tmp_path / "model_va_slew.txt", 1)
    rising = time > 1e-6
    assert gate[rising].max() > 2.0, "the pass gate never reaches 2 V"
    rise = float(time[rising][gate[rising] >= 2.0][0] - time[rising][gate[rising] >= 1.0][0])
    print(f"test_model_va: boost {boost}, 1 V to 2 V in {1e9 * rise:.0f} ns")
    assert rise == pytest.approx(slew_answer(params, boost), rel=0.01)


# Regulation, power-down and boost

def ekv(params, name, vgb, vsb, vdb):
    """A device of the model by name, through the fit's EKV function with bulk-referred voltages."""
    device = {key: params[f"{key}_{name}"] for key in ("is", "vt", "n")}
    return fit.ekv_current(device, vgb - vsb, vdb - vsb, UT, vsb)


def adaptive_currents(params, ipass):
    """Sense current, and the tail and replica currents added at a DC pass current."""
    isense = ipass / params["sense_ratio"]
    node = {"ioffset": params["ioffset"], "knee": params["offset_knee"], "is": params["is_sense"],
            "vt": params["vt_sense"], "n": params["n_sense"]}
    low, high = 0.0, 2.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if fit.sense_node_current(node, middle, UT) < isense else (low, middle)
    excess = fit.ekv_current(node, low, low, UT)
    tail = fit.capped(excess, params["ktail"], params["tail_ceiling"], params["tail_sharpness"])
    replica = fit.capped(excess, params["krep"], params["rep_ceiling"], params["rep_sharpness"])
    return isense, float(tail), float(replica)


def supply_current(params, load, vout):
    """vin current of the model at DC, with the replica's added current solved with the pass current."""
    replica = 0.0
    for _ in range(20):
        ipass = load + vout / (params["rtop"] + params["rbot"]) + params["grep"] * vout + replica
        isense, tail, replica = adaptive_currents(params, ipass)
    return ipass + isense + 1e-6 + params["iq_other"] + params["itail"] + tail


def test_regulation_power_down_and_boost(tmp_path, osdi):
    found = fit.read_fit_lines(simulate(tmp_path, "model_va_loop.sp", osdi, TYPICAL))
    target = 1.0 * (TYPICAL["rtop"] + TYPICAL["rbot"]) / TYPICAL["rbot"]

    vout, vin_current, reset = found["enabled_10u"][0]
    print(f"test_model_va: enabled, vout {vout:.5f} V, vin {1e6 * vin_current:.3f} uA")
    assert vout == pytest.approx(target, abs=2e-3)
    assert vin_current == pytest.approx(supply_current(TYPICAL, 10e-6, vout), abs=20e-9)
    assert reset == pytest.approx(0, abs=0.01)

    # the adaptive tail adds about 9.5 uA at full load, the sense and replica currents about 2.3 uA
    vout, vin_current = found["enabled_500u"][0]
    expected = supply_current(TYPICAL, 500e-6, vout)
    print(f"test_model_va: 500 uA, vin {1e6 * vin_current:.3f} uA, expected {1e6 * expected:.3f} uA")
    assert vout == pytest.approx(target, abs=2e-3)
    assert vin_current == pytest.approx(expected, abs=50e-9)
    assert expected - supply_current({**TYPICAL, "ktail": 0.0}, 500e-6, vout) > 8e-6

    vout, vin_current = found["boosted"][0]
    assert vout == pytest.approx(target, abs=2e-3)
    boost = TYPICAL["itail_boost"] - TYPICAL["itail"]
    assert vin_current == pytest.approx(supply_current(TYPICAL, 10e-6, vout) + boost, abs=20e-9)

    vout, vin_current, reset = found["powered_down"][0]
    print(f"test_model_va: powered down, vout {vout:.4f} V, vin {1e9 * vin_current:.3f} nA")
    assert vout == pytest.approx(0, abs=1e-3)
    assert vin_current == pytest.approx(0, abs=1e-9)
    assert reset == pytest.approx(1.2, abs=0.01)


# Fast paths

def balances(params, vout, pg, sn, gn, sp, gp, vin=3.3):
    """Current into each internal node of the fast paths from its devices, by the fit's equations."""
    idn = ekv(params, "dn", sn, 0, sn)
    icgn = ekv(params, "cgn", gn, sn, pg)
    idp = ekv(params, "dp", vin - sp, 0, vin - sp)
    icgp = ekv(params, "cgp", vin - gp, vin - sp, vin - pg)
    copy_m = fit.capped(idp, params["km"], params["lim_m"], params["sharp_m"])
    copy_n = fit.capped(idn, params["kn"], params["lim_n"], params["sharp_n"])
    return {"sn": icgn - idn, "sp": idp - icgp,
            "gn": params["ifeed_n"] + copy_m - ekv(params, "gn", gn, 0, gn),
            "gp": ekv(params, "gp", vin - gp, 0, vin - gp) - params["ileg_p"] - copy_n,
            "scale": {"sn": idn, "sp": idp, "gn": params["ifeed_n"], "gp": params["ileg_p"]}}


def test_fast_paths_at_rest(tmp_path, osdi):
    found = fit.read_fit_lines(simulate(tmp_path, "model_va_fast.sp", osdi, {**TYPICAL, **FAST},
                                        vout_end=1.2, rvout="1e12"))
    vout, pg, sn, gn, sp, gp = found["rest"][0]
    print(f"test_model_va: rest, sn {sn:.4f} V, gn {gn:.4f} V, sp {sp:.4f} V, gp {gp:.4f} V")
    result = balances({**TYPICAL, **FAST}, vout, pg, sn, gn, sp, gp)
    for node in ("sn", "sp", "gn", "gp"):
        assert abs(result[node]) < 2e-3 * result["scale"][node], node
    assert 0.05e-6 < result["scale"]["sn"] < 0.2e-6


@pytest.mark.parametrize("end", [0.9, 1.5])
def test_fast_paths_on_a_ramp(tmp_path, osdi, end):
    """vout driven at 1 V/us: at each source node the capacitor currents and the device currents balance."""
    params = {**TYPICAL, **FAST}
    simulate(tmp_path, "model_va_fast.sp", osdi, params, vout_end=end, rvout="1m")
    time, columns = fit.read_real(tmp_path / "model_va_fast.txt", 6)
    vout, pg, sn, gn, sp, gp = columns
    at = int(np.argmin(np.abs(time - 1.25e-6)))
    slope = {name: float(np.gradient(wave, time)[at]) for name, wave in
             (("vout", vout), ("sn", sn), ("gn", gn), ("sp", sp), ("gp", gp))}
    print(f"test_model_va: vout ramp to {end} V, dvout/dt {1e-6 * slope['vout']:.3f} V/us")
    assert abs(slope["vout"]) == pytest.approx(1e6, rel=0.01)
    result = balances(params, vout[at], pg[at], sn[at], gn[at], sp[at], gp[at])
    into_sn = (params["cf"] * (slope["vout"] - slope["sn"]) + params["cgs_n"] * (slope["gn"] - slope["sn"])
               - params["csn"] * slope["sn"] + result["sn"])
    into_sp = (params["cu"] * (slope["vout"] - slope["sp"]) - params["csp"] * slope["sp"]
               - params["cgs_p"] * (slope["sp"] - slope["gp"]) + result["sp"])
    assert abs(into_sn) < 0.02 * params["cf"] * 1e6
    assert abs(into_sp) < 0.02 * params["cu"] * 1e6
    if end < 1.2:
        assert result["sn"] > 0.5 * params["cf"] * 1e6, "the falling path did not open"
    else:
        assert -result["sp"] > 0.5 * params["cu"] * 1e6, "the rising path did not open"


def test_tail_coupling_on_a_falling_ramp(tmp_path, osdi):
    """vout driven down at 0.5 V/us: the capacitor's current passes the switch, and the pair carries it
    with what the tail node's capacitance takes, by the fit's equations. The adaptive tail is off, so
    that the tail current stays at its rest value while the loop opens the pass device."""
    params = {**TYPICAL, **TAIL, "ktail": 0.0}
    found = fit.read_fit_lines(simulate(tmp_path, "model_va_tail.sp", osdi, params, vout_end=1.05, rvout="1m"))
    _, ibias = found["rest"][0]
    time, (vout, plate, tail, lag) = fit.read_real(tmp_path / "model_va_tail.txt", 4)
    at = int(np.argmin(np.abs(time - 1.2e-6)))
    slope = {name: float(np.gradient(wave, time)[at]) for name, wave in
             (("vout", vout), ("plate", plate), ("tail", tail))}
    print(f"test_model_va: tail {1e3 * tail[at]:.2f} mV, mirror lag {lag[at]:.3f} uA")
    assert slope["vout"] == pytest.approx(-0.5e6, rel=0.01)

    switch = {"is": params["is_sw"], "vt": params["vt_sw"], "n": params["n_sw"]}
    source = params["vtail"] + plate[at]
    through = float(fit.ekv_current(switch, vout[at] - source, tail[at] - plate[at], UT, source))
    into_plate = params["cct"] * (slope["vout"] - slope["plate"]) - params["cct_node"] * slope["plate"]
    assert into_plate + through == pytest.approx(0, abs=0.02 * params["cct"] * 0.5e6)

    rest = ibias / params["rbias"] / params["ibias_nom"] * params["itail"]
    level = math.sqrt(rest / params["is_pair"])
    pair = params["is_pair"] * math.log1p(math.exp(math.log(math.expm1(level)) - tail[at] / (2 * UT))) ** 2
    assert pair - rest == pytest.approx(through + params["ctail"] * slope["tail"], rel=0.02)
    assert tail[at] < -0.01 and lag[at] > 0.1, "the pair did not carry the coupled current"


def test_model_has_no_events():
    # OpenVAF compiles these and gives wrong results, so the model is continuous-time only
    text = (ROOT / "model" / "nitidrail.va").read_text()
    code = "\n".join(line.split("//")[0] for line in text.splitlines())
    found = re.findall(r"@|\b(?:cross|above|timer|transition|idtmod|absdelay|slew|last_crossing|initial_step"
                       r"|final_step|laplace_\w+|zi_\w+)\b", code)
    assert found == []
