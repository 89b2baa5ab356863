#!/usr/bin/env python3
"""nitidrail model bench."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

SOURCE = ROOT / "model" / "nitidrail.va"
CARD_NAME = "nitidrail_fitted"
ERROR = re.compile(r"(?im)^\s*(error\b|.*simulation interrupted|.*timestep too small|.*no such vector"
                   r"|warning:.*ignored)")
FALLBACK = "Transient op started"


def log(text):
    print(f"model: {text}", flush=True)


class Bench:
    def __init__(self, environment):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temperature = float(environment["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise fit.FitError(f"{missing.args[0]} is not set; run the bench through signoff") from None
        except ValueError as bad:
            raise fit.FitError(f"unreadable corner setting: {bad}") from None
        for path in (self.folder, self.header, self.netlist):
            if not path.exists():
                raise fit.FitError(f"missing {path}")
        self.templates = ROOT / "benches"
        self.fallbacks = []

    def compile_model(self):
        output = self.folder / "nitidrail.osdi"
        output.unlink(missing_ok=True)
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(output)], capture_output=True, text=True)
        (self.folder / "openvaf.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or not output.is_file():
            raise fit.FitError(f"openvaf failed on {SOURCE.name}, see openvaf.log")
        return output

    def run(self, name, tokens=None):
        """Render benches/NAME.sp into the run folder and run ngspice on it once."""
        template = self.templates / f"{name}.sp"
        if not template.is_file():
            raise fit.FitError(f"missing {template}")
        text = template.read_text()
        replace = {"@HEADER@": str(self.header), "@NETLIST@": str(self.netlist), "@ROOT@": str(ROOT)}
        replace.update(tokens or {})
        for token, value in replace.items():
            text = text.replace(token, value)
        if re.search(r"@[A-Z_]+@", text):
            raise fit.FitError(f"{name}.sp keeps a token that was not replaced")
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        log(f"running {name}")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        output = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(output)
        if done.returncode != 0 or ERROR.search(output):
            raise fit.FitError(f"ngspice failed on {name}.sp, see {name}.log")
        if FALLBACK in output:
            self.fallbacks.append(name)
            log(f"{name} fell back to a transient operating point")
        return self.folder / f"{name}.log"

    def path(self, name):
        return self.folder / name


def fit_core(bench, found, values):
    """First stage, compensation, divider and bias figures from the ldo_core run."""
    for key in ("ibias_a", "ibias_v", "tail_a", "tail_boost_a", "rsink_a", "vout_a", "vfb_div_v", "vsg_v"):
        values[key] = fit.scalar(found, key, "model_core.log")

    vfb, (current,) = fit.read_real(bench.path("model_core_dc.txt"), 1)
    stage = fit.first_stage(vfb, current)
    frequency, (gate, branch) = fit.read_complex(bench.path("model_core_ac.txt"), 2)
    # the pg source's current flows out of the node, so the node's admittance is its negative
    gate = -gate
    values.update(stage)
    values["go1"] = fit.output_conductance(frequency, gate - branch)
    values["cpg_core"] = fit.node_capacitance(frequency, gate - branch, (3e5, 3e6))
    values.update(fit.series_rc(frequency, branch))

    frequency, (vout_current,) = fit.read_complex(bench.path("model_core_ac_vout.txt"), 1)
    values["cvout_core"] = fit.node_capacitance(frequency, -vout_current - branch, (3e5, 3e6))

    frequency, (_, branch_boost) = fit.read_complex(bench.path("model_core_ac_boost.txt"), 2)
    values["rc_boost"] = fit.series_rc(frequency, branch_boost)["rc"]

    time, (gate_current,) = fit.read_real(bench.path("model_core_tran.txt"), 1)
    values["ilim"] = fit.current_limit(time, gate_current, 1e-6)

    idiv = values["vout_a"] - values["rsink_a"]
    if idiv <= 0 or not 0 < values["vfb_div_v"] < fit.VOUT:
        raise fit.FitError("divider current or tap voltage out of range")
    values["rtop"] = (fit.VOUT - values["vfb_div_v"]) / idiv
    values["rbot"] = values["vfb_div_v"] / idiv
    values["grep"] = values["rsink_a"] / fit.VOUT


def fit_pass(bench, found, values, ut):
    """EKV parameters, gm6, gds and capacitances of the pass device."""
    gate_source, (drain,) = fit.read_real(bench.path("model_pass_dc.txt"), 1)
    levels = 3
    count = len(gate_source) // levels
    if len(gate_source) % levels or np.any(gate_source != np.tile(gate_source[:count], levels)):
        raise fit.FitError("pass device sweep is not three drain levels of one gate sweep")
    vsg = -gate_source
    vsd = bench.vdd - 1.1 - 0.1 * np.repeat(np.arange(levels), count)
    params = fit.fit_pass(vsg, vsd, drain, ut)
    values.update({key: params[key] for key in ("is", "vt", "n", "lambda")})
    values["pass_rms"] = params["rms"]

    # measured small-signal values at each gate voltage
    points = {gate: (current,) for gate, current in found.get("point", [])}
    gates = {row[0]: row[1:] for row in found.get("gate", [])}
    drains = {row[0]: row[1:] for row in found.get("drain", [])}
    if len(points) < 4 or set(points) != set(gates) or set(points) != set(drains):
        raise fit.FitError("pass device AC points are missing")
    omega = 2 * math.pi * 1e6
    rows = []
    for key in sorted(points):
        current = points[key][0]
        gate_re, gate_im, cross_re, cross_im = gates[key]
        drain_re, drain_im = drains[key]
        cgd = cross_im / omega
        if -cross_re <= 0 or drain_re <= 0:
            raise fit.FitError(f"pass device gm or gds is not positive at VSG {key} V")
        rows.append((current, key, math.log(-cross_re), math.log(drain_re), gate_im / omega - cgd, cgd,
                     drain_im / omega - cgd))

    # gm6 and gds grow about in proportion to the current, so they are interpolated on a log scale
    for current in (fit.LOAD_LOW, fit.LOAD_HIGH):
        _, log_gm6, log_gds, _, _, _ = fit.at_current(rows, current)
        label = f"{round(current * 1e6)}u"
        values[f"gm6_{label}"] = math.exp(log_gm6)
        values[f"gds_{label}"] = math.exp(log_gds)
        _, model_gm6, model_gds = fit.pass_small_signal(values, current, bench.vdd - fit.VOUT, ut)
        values[f"gm6_model_{label}"] = model_gm6
        values[f"gds_model_{label}"] = model_gds

    # capacitances averaged over the gate swing of the step
    low = fit.at_current(rows, fit.LOAD_LOW)[0]
    high = fit.at_current(rows, fit.LOAD_HIGH)[0]
    values["cgs_pass"] = fit.mean_between([(row[1], row[4]) for row in rows], low, high)
    values["cgd"] = fit.mean_between([(row[1], row[5]) for row in rows], low, high)
    values["cdrain_pass"] = fit.mean_between([(row[1], row[6]) for row in rows], low, high)


def main():
    try:
        bench = Bench(os.environ)
        ut = fit.thermal_voltage(bench.temperature)
        values = {}

        log("compiling model/nitidrail.va")
        osdi = bench.compile_model()

        # block runs
        core = fit.read_fit_lines(bench.run("model_core"))
        fit_core(bench, core, values)
        passing = fit.read_fit_lines(bench.run("model_pass"))
        fit_pass(bench, passing, values, ut)
        bench.run("model_cout")
        frequency, (current,) = fit.read_complex(bench.path("model_cout_ac.txt"), 1)
        values["cl_block"] = fit.node_capacitance(frequency, -current, (1e5, 1e6))

        # load step on the transistors, whose settled start gives the quiescent current
        bench.run("model_step_transistors")
        steps = {}
        time, (vout, _, vin_current) = fit.read_real(bench.path("model_step_transistors.txt"), 3)
        steps["transistors"] = fit.undershoot(time, vout)
        steps["transistors"]["iq"] = -fit.window_average(time, vin_current, fit.SETTLED) - fit.LOAD_LOW
        values["iq"] = steps["transistors"]["iq"]

        # model parameters
        values["rbias"] = values["ibias_v"] / values["ibias_a"]
        values["ibias_nom"] = values["ibias_a"]
        values["iq_other"] = values["iq"] - values["ibias_a"] - values["vout_a"] - values["tail_a"]
        values["itail"] = values["tail_a"]
        values["itail_boost"] = values["tail_boost_a"]
        values["vsg1"] = values["vsg_v"]
        values["cpg"] = values["cpg_core"] + values["cgs_pass"]
        values["cl"] = values["cl_block"] + values["cdrain_pass"] + values["cvout_core"]
        card = bench.path(f"{CARD_NAME}.lib")
        card.write_text(fit.model_card(CARD_NAME, values))

        # load step on the model
        bench.run("model_step_model", {"@OSDI@": str(osdi), "@MODEL_CARD@": str(card)})
        time, (vout, _, vin_current) = fit.read_real(bench.path("model_step_model.txt"), 3)
        steps["model"] = fit.undershoot(time, vout)
        steps["model"]["iq"] = -fit.window_average(time, vin_current, fit.SETTLED) - fit.LOAD_LOW
        ratio = fit.undershoot_ratio(steps["model"]["undershoot_mv"], steps["transistors"]["undershoot_mv"])
    except fit.FitError as problem:
        print(f"model: failed: {problem}", flush=True)
        return 1

    figures = [
        ("undershoot_ratio", ratio),
        ("undershoot_transistors_mv", steps["transistors"]["undershoot_mv"]),
        ("undershoot_model_mv", steps["model"]["undershoot_mv"]),
        ("vstart_transistors_v", steps["transistors"]["vstart"]),
        ("vstart_model_v", steps["model"]["vstart"]),
        ("gm1_us", 1e6 * values["gm1"]),
        ("vos1_mv", 1e3 * values["vos1"]),
        ("ro1_mohm", 1e-6 / values["go1"]),
        ("itail_ua", 1e6 * values["itail"]),
        ("itail_boost_ua", 1e6 * values["itail_boost"]),
        ("cpg_pf", 1e12 * values["cpg"]),
        ("cc_pf", 1e12 * values["cc"]),
        ("rc_kohm", 1e-3 * values["rc"]),
        ("rc_boost_kohm", 1e-3 * values["rc_boost"]),
        ("ilim_ua", 1e6 * values["ilim"]),
        ("pass_is_ua", 1e6 * values["is"]),
        ("pass_vt_v", values["vt"]),
        ("pass_n", values["n"]),
        ("pass_lambda_per_v", values["lambda"]),
        ("pass_fit_rms_pct", 100 * values["pass_rms"]),
        ("gm6_10u_us", 1e6 * values["gm6_10u"]),
        ("gm6_500u_us", 1e6 * values["gm6_500u"]),
        ("gm6_model_10u_us", 1e6 * values["gm6_model_10u"]),
        ("gm6_model_500u_us", 1e6 * values["gm6_model_500u"]),
        ("gds_10u_us", 1e6 * values["gds_10u"]),
        ("gds_500u_us", 1e6 * values["gds_500u"]),
        ("gds_model_10u_us", 1e6 * values["gds_model_10u"]),
        ("gds_model_500u_us", 1e6 * values["gds_model_500u"]),
        ("cgd_pf", 1e12 * values["cgd"]),
        ("cl_pf", 1e12 * values["cl_block"]),
        ("cout_pf", 1e12 * values["cl"]),
        ("divider_ratio", values["rbot"] / (values["rtop"] + values["rbot"])),
        ("divider_kohm", 1e-3 * (values["rtop"] + values["rbot"])),
        ("iq_ua", 1e6 * values["iq"]),
        ("iq_model_ua", 1e6 * steps["model"]["iq"]),
        ("iq_other_ua", 1e6 * values["iq_other"]),
    ]
    unreadable = [name for name, value in figures if not math.isfinite(value)]
    if unreadable:
        print(f"model: failed: {', '.join(unreadable)} not finite", flush=True)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    if bench.fallbacks:
        log(f"transient operating point in {', '.join(bench.fallbacks)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
