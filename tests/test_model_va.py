"""Tests of the compiled Verilog-A model against its own equations."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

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
           "lambda": 0.061, "cgd": 0.15e-12, "cl": 50e-12, "rtop": 199.7e3, "rbot": 998.6e3, "grep": 0.4e-6}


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

def test_regulation_power_down_and_boost(tmp_path, osdi):
    found = fit.read_fit_lines(simulate(tmp_path, "model_va_loop.sp", osdi, TYPICAL))
    target = 1.0 * (TYPICAL["rtop"] + TYPICAL["rbot"]) / TYPICAL["rbot"]
    vout_bias = target / (TYPICAL["rtop"] + TYPICAL["rbot"]) + TYPICAL["grep"] * target
    quiescent = 1e-6 + TYPICAL["iq_other"] + TYPICAL["itail"] + vout_bias

    vout, vin_current, reset = found["enabled_10u"][0]
    print(f"test_model_va: enabled, vout {vout:.5f} V, vin {1e6 * vin_current:.3f} uA")
    assert vout == pytest.approx(target, abs=2e-3)
    assert vin_current == pytest.approx(10e-6 + quiescent, rel=0.01)
    assert reset == pytest.approx(0, abs=0.01)

    vout, vin_current = found["enabled_500u"][0]
    assert vout == pytest.approx(target, abs=2e-3)
    assert vin_current == pytest.approx(500e-6 + quiescent, rel=0.01)

    vout, vin_current = found["boosted"][0]
    assert vout == pytest.approx(target, abs=2e-3)
    assert vin_current == pytest.approx(10e-6 + quiescent + TYPICAL["itail_boost"] - TYPICAL["itail"], rel=0.01)

    vout, vin_current, reset = found["powered_down"][0]
    print(f"test_model_va: powered down, vout {vout:.4f} V, vin {1e9 * vin_current:.3f} nA")
    assert vout == pytest.approx(0, abs=1e-3)
    assert vin_current == pytest.approx(0, abs=1e-9)
    assert reset == pytest.approx(1.2, abs=0.01)


def test_model_has_no_events():
    # OpenVAF compiles these and gives wrong results, so the model is continuous-time only
    text = (ROOT / "model" / "nitidrail.va").read_text()
    code = "\n".join(line.split("//")[0] for line in text.splitlines())
    found = re.findall(r"@|\b(?:cross|above|timer|transition|idtmod|absdelay|slew|last_crossing|initial_step"
                       r"|final_step|laplace_\w+|zi_\w+)\b", code)
    assert found == []
