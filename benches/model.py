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

# fit ranges
SENSE_NODE_RANGE = (5e-9, 1e-5)
SENSE_LOADS = [10e-6, 30e-6, 100e-6, 250e-6, 500e-6]
FAST_RANGE = (2e-8, 1e-4)
GATE_LINE_RANGE = (1e-10, 1e-5)

# The small devices of ldo_fast see a body effect that one slope factor only approximates.
FAST_RMS_LIMIT = 0.15

# second gate level of the common-gate sweeps, which separates vt from n
GATE_STEP = 0.15

# replica currents added in the core run
REPLICA_EXTRA = [0.5e-6, 1e-6]

# drop across the tail switch at which its resistance is reported
VOUT_SWITCH_DROP = 0.01

# fast load step, 100 ns edges
FAST_SETTLED = (15e-6, 20e-6)
FAST_STEP = (20e-6, 30e-6)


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

    # gm1 with the tail that full load brings
    values["tail_high_a"] = fit.scalar(found, "tail_high_a", "model_core.log")
    vfb, (current,) = fit.read_real(bench.path("model_core_dc_high.txt"), 1)
    values["gm1_high"] = fit.first_stage(vfb, current)["gm1"]
    values["gm1_exponent"] = fit.power_law([values["tail_a"], values["tail_high_a"]],
                                           [values["gm1"], values["gm1_high"]])

    # RC and the nulling MOS limit against the replica current
    replicas = [values["rsink_a"]]
    resistances = [values["rc"]]
    limits = [values["ilim"]]
    rows = {row[0]: row[1] for row in found.get("replica", [])}
    if sorted(rows) != sorted(REPLICA_EXTRA):
        raise fit.FitError("model_core.log lacks a replica point")
    for extra in REPLICA_EXTRA:
        replicas.append(rows[extra])
        frequency, (_, branch) = fit.read_complex(bench.path(f"model_core_ac_{extra:g}"), 2)
        resistances.append(fit.series_rc(frequency, branch)["rc"])
        time, (gate_current,) = fit.read_real(bench.path(f"model_core_tran_{extra:g}"), 1)
        limits.append(fit.current_limit(time, gate_current, 1e-6))
    values["rc_exponent"] = -fit.power_law(replicas, resistances)
    values["ilim_exponent"] = fit.power_law(replicas, limits)
    values["irep"] = values["rsink_a"]

    idiv = values["vout_a"] - values["rsink_a"]
    if idiv <= 0 or not 0 < values["vfb_div_v"] < fit.VOUT:
        raise fit.FitError("divider current or tap voltage out of range")
    values["rtop"] = (fit.VOUT - values["vfb_div_v"]) / idiv
    values["rbot"] = values["vfb_div_v"] / idiv
    values["grep"] = values["rsink_a"] / fit.VOUT


def fit_adapt(bench, found, values, ut):
    """Sense ratio, sense node, and the tail and replica currents that ldo_adapt adds."""
    _, (drain, sense, node, tail, replica) = fit.read_real(bench.path("model_adapt_dc.txt"), 5)
    values["sense_ratio"] = fit.sense_ratio(drain, sense, (3 * fit.LOAD_LOW, 2 * fit.LOAD_HIGH))

    # the ceiling node lifts the sense diode above full load, so the node is fitted up to it
    node_range = drain <= fit.LOAD_HIGH
    params = fit.fit_sense_node(node[node_range], sense[node_range], ut, SENSE_NODE_RANGE)
    values.update({"ioffset": params["ioffset"], "offset_knee": params["knee"], "is_sense": params["is"],
                   "vt_sense": params["vt"], "n_sense": params["n"], "sense_rms": params["rms"]})

    # added currents against the diode's share of the sense current, up to twice full load
    rest = int(np.argmin(np.abs(drain - fit.LOAD_LOW)))
    load_range = drain <= 2 * fit.LOAD_HIGH
    excess = sense - values["ioffset"] * (1 - np.exp(-node / values["offset_knee"]))
    added_tail = fit.fit_capped(excess[load_range], (tail - tail[rest])[load_range], excess[rest],
                                name="adaptive tail")
    added_replica = fit.fit_capped(excess[load_range], (replica - replica[rest])[load_range], excess[rest],
                                   name="adaptive replica")
    values.update({"ktail": added_tail["gain"], "tail_ceiling": added_tail["ceiling"],
                   "tail_sharpness": added_tail["sharpness"], "krep": added_replica["gain"],
                   "rep_ceiling": added_replica["ceiling"], "rep_sharpness": added_replica["sharpness"]})
    for label, current in (("500u", fit.LOAD_HIGH), ("100u", 100e-6)):
        index = int(np.argmin(np.abs(drain - current)))
        values[f"tail_added_{label}"] = float(tail[index] - tail[rest])
        values[f"replica_added_{label}"] = float(replica[index] - replica[rest])

    # sense node capacitance, averaged over the load range
    points = dict(found.get("sensepoint", []))
    capacitances = dict(found.get("sensecap", []))
    if len(points) < 3 or set(points) != set(capacitances):
        raise fit.FitError("sense node AC points are missing")
    values["csense"] = float(np.mean([capacitances[key] for key in points]))
    if values["csense"] <= 0:
        raise fit.FitError(f"sense node capacitance {values['csense']:.3g} F is not positive")


def fit_tail(bench, found, values, ut):
    """Tail node, input pair seen from the tail, and the share of its current that the mirror returns
    late, at the lightest and the full load."""
    points = {}
    for label in ("low", "high"):
        rows = found.get(f"tail_{label}", [])
        if len(rows) != 1 or len(rows[0]) != 2:
            raise fit.FitError(f"model_adapt.log lacks the tail level at the {label} load")
        level, current = rows[0]
        frequency, (voltage, gate_current) = fit.read_complex(bench.path(f"model_adapt_tail_{label}.txt"), 2)
        admittance = fit.tail_admittance(frequency, voltage)
        lag = fit.mirror_lag(frequency, gate_current, -admittance["conductance"] * voltage)
        points[label] = {"level": level, "current": current, **admittance, **lag}
    low, high = points["low"], points["high"]
    if high["current"] <= low["current"]:
        raise fit.FitError("the tail current does not rise with the load")

    # the coupling acts from rest, so the pair and the node are taken at the lightest load
    values["vtail"] = low["level"]
    values["ctail_block"] = low["capacitance"]
    values["is_pair"] = fit.pair_spec(low["current"], low["conductance"], ut)
    values["tail_direct"] = low["direct"]
    values["tau_exponent"] = -fit.power_law([low["current"], high["current"]], [low["tau"], high["tau"]])
    values["tau_mirror_low"] = low["tau"]
    values["tail_low_a"] = low["current"]


def fit_switch(bench, found, values, ut):
    """Tail capacitor and the switch on vout between it and the tail, from the held-node run."""
    columns = []
    for name in ("model_fast_switch.txt", "model_fast_switch_wide.txt"):
        vout, (current,) = fit.read_real(bench.path(name), 1)
        columns.append((vout, current))
    levels = found.get("switch_levels", [])
    if len(levels) != 1 or len(levels[0]) != 3:
        raise fit.FitError("model_fast.log lacks the switch levels")
    tail, *sources = levels[0]
    gate, drain, source, current = (np.concatenate(column) for column in zip(*[
        (vout - level, np.full_like(vout, tail - level), np.full_like(vout, level), current)
        for (vout, current), level in zip(columns, sources)]))
    store(values, "sw", fit.fit_ekv(gate, drain, current, ut, FAST_RANGE, 10e-6, vsb=source,
                                    rms_limit=FAST_RMS_LIMIT, name="tail switch"))
    values["cct"] = fit.scalar(found, "coupling_tail", "model_fast.log")
    values["cct_node"] = fit.scalar(found, "node_ct", "model_fast.log") - values["cct"]
    values["ctail_fast"] = fit.scalar(found, "node_tail", "model_fast.log")
    for key in ("cct", "cct_node", "ctail_fast"):
        if values[key] <= 0:
            raise fit.FitError(f"{key} {values[key]:.3g} F is not positive")


def fit_fast(bench, rest_found, held_found, values, ut):
    """Diodes, common-gate devices, gate lines, cross feeds and capacitors of ldo_fast."""
    levels = held_levels(rest_found, bench.vdd)
    gate_n, gate_p = float(levels["@GATE_N@"]), float(levels["@GATE_P@"])
    vin = bench.vdd
    gate_low, gate_high = vin - values["vsg_10u"], vin - values["vsg_500u"]

    # falling path, at the rest and the raised gate line
    columns = []
    for label, gate in (("", gate_n), ("_step", gate_n + GATE_STEP)):
        source, source_current, gate_current = read_sweep(bench, f"model_fast_fall{label}.txt")
        source, common_gate, diode = fit.falling_path(source, source_current, gate_current)
        columns.append((source, common_gate, diode, gate - source))
    source, common_gate, diode, gate_source = (np.concatenate(column) for column in zip(*columns))
    rest_sweep = slice(0, len(columns[0][0]))
    store(values, "dn", fit.fit_ekv(source[rest_sweep], source[rest_sweep], diode[rest_sweep], ut, FAST_RANGE,
                                    1e-6, rms_limit=FAST_RMS_LIMIT, name="falling diode"))
    store(values, "cgn", fit.fit_ekv(gate_source, gate_low - source, common_gate, ut, FAST_RANGE, 1e-6,
                                     vsb=source, rms_limit=FAST_RMS_LIMIT, name="falling common gate"))

    # rising path at the two pass-gate levels and the lowered gate line
    columns = []
    for label, level, gate in (("low", gate_low, gate_p), ("step", gate_low, gate_p - GATE_STEP),
                               ("high", gate_high, gate_p)):
        source, source_current, gate_current = read_sweep(bench, f"model_fast_rise_{label}.txt")
        source, common_gate, diode = fit.rising_path(source, source_current, gate_current, level)
        columns.append((source, common_gate, diode, source - level, source - gate))
    source, common_gate, diode, drain, gate_source = (np.concatenate(column) for column in zip(*columns))
    store(values, "dp", fit.fit_ekv(vin - source, vin - source, diode, ut, FAST_RANGE, 1e-6,
                                    rms_limit=FAST_RMS_LIMIT, name="rising diode"))
    forward = drain > 0
    store(values, "cgp", fit.fit_ekv(gate_source[forward], drain[forward], common_gate[forward], ut, FAST_RANGE,
                                     1e-6, vsb=(vin - source)[forward], rms_limit=FAST_RMS_LIMIT,
                                     name="rising common gate"))

    # gate lines
    for side in ("n", "p"):
        injected, voltage = read_injection(bench, side)
        if side == "p":
            voltage = vin - voltage
        params = fit.fit_gate_line(voltage, injected, ut, GATE_LINE_RANGE, name=f"gate_{side} line")
        store(values, f"g{side}", params)
        values[f"rest_{side}"] = params["rest"]

    # cross feeds, measured as the change of each gate line's current
    for side, diode_name, line in (("m", "dp", "gn"), ("n", "dn", "gp")):
        _, (node, gate) = fit.read_real(bench.path(f"model_fast_copy_{side}.txt"), 2)
        if side == "m":
            node = vin - node
        else:
            gate = vin - gate
        diode = fit.ekv_current(unstore(values, diode_name), node, node, ut)
        line_current = fit.ekv_current(unstore(values, line), gate, gate, ut)
        feed = fit.fit_capped(diode, line_current - line_current[0], diode[0], name=f"cross feed {side}")
        values[f"k{side}"], values[f"lim_{side}"], values[f"sharp_{side}"] = \
            feed["gain"], feed["ceiling"], feed["sharpness"]
        values[f"rest_copy_{side}"] = float(fit.capped(diode[0], feed["gain"], feed["ceiling"], feed["sharpness"]))
    values["ifeed_n"] = values["rest_n"] - values["rest_copy_m"]
    values["ileg_p"] = values["rest_p"] - values["rest_copy_n"]
    if values["ifeed_n"] <= 0 or values["ileg_p"] <= 0:
        raise fit.FitError("a cross feed carries more than its gate line's rest current")

    # capacitors
    coupling = held_found.get("coupling", [])
    if len(coupling) != 1 or len(coupling[0]) != 2:
        raise fit.FitError("model_fast.log lacks the coupling capacitors")
    values["cf"], values["cu"] = coupling[0]
    nodes = {}
    for node in ("sn", "sp", "gate_n", "gate_p", "pg"):
        nodes[node] = fit.scalar(held_found, f"node_{node}", "model_fast.log")
    values["cgs_n"] = fit.scalar(held_found, "gate_source_n", "model_fast.log")
    values["cgs_p"] = fit.scalar(held_found, "gate_source_p", "model_fast.log")
    values["csn"] = nodes["sn"] - values["cf"] - values["cgs_n"]
    values["csp"] = nodes["sp"] - values["cu"] - values["cgs_p"]
    values["cgn"] = nodes["gate_n"] - values["cgs_n"]
    values["cgp"] = nodes["gate_p"] - values["cgs_p"]
    values["cpg_fast"] = nodes["pg"]
    for key in ("cf", "cu", "csn", "csp", "cgn", "cgp", "cgs_n", "cgs_p", "cpg_fast"):
        if values[key] <= 0:
            raise fit.FitError(f"{key} {values[key]:.3g} F is not positive")


def held_levels(found, vin):
    """Tokens of the held-node deck: each node's rest level and the ends of its sweep."""
    rest = found.get("rest", [])
    if len(rest) != 1 or len(rest[0]) != 5:
        raise fit.FitError("model_fast_rest.log lacks its rest levels")
    source_n, source_p, gate_n, gate_p, _ = rest[0]
    if not (0 < source_n < gate_n < vin and 0 < gate_p < source_p < vin):
        raise fit.FitError("rest levels of ldo_fast out of order")
    return {"@SN@": f"{source_n:.6g}", "@SP@": f"{source_p:.6g}", "@GATE_N@": f"{gate_n:.6g}",
            "@GATE_P@": f"{gate_p:.6g}", "@GATE_N_STEP@": f"{gate_n + GATE_STEP:.6g}",
            "@GATE_P_STEP@": f"{gate_p - GATE_STEP:.6g}", "@SN_LOW@": "0",
            "@SN_HIGH@": f"{gate_n + GATE_STEP + 0.1:.4f}", "@SP_LOW@": f"{gate_p - GATE_STEP - 0.1:.4f}",
            "@VIN@": f"{vin:.4f}"}


def store(values, name, params):
    """Keep an EKV fit under the model's names, such as is_dn, vt_dn and n_dn."""
    for key in ("is", "vt", "n"):
        values[f"{key}_{name}"] = params[key]
    values[f"rms_{name}"] = params["rms"]


def unstore(values, name):
    return {key: values[f"{key}_{name}"] for key in ("is", "vt", "n")}


def read_sweep(bench, name):
    """Swept source voltage, and the currents of the holding source and the pass-gate source."""
    source, (source_current, gate_current) = fit.read_real(bench.path(name), 2)
    return source, source_current, gate_current


def read_injection(bench, side):
    """Current forced into a gate line and its voltage, the fine sweep joined to the coarse one."""
    fine, (fine_voltage,) = fit.read_real(bench.path(f"model_fast_gate_{side}_fine.txt"), 1)
    coarse, (coarse_voltage,) = fit.read_real(bench.path(f"model_fast_gate_{side}.txt"), 1)
    beyond = coarse > fine.max()
    return np.concatenate([fine, coarse[beyond]]), np.concatenate([fine_voltage, coarse_voltage[beyond]])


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

    # gate voltages of the fitted device over the load range, where the other blocks are fitted
    vsd = bench.vdd - fit.VOUT
    for label, current in (("10u", fit.LOAD_LOW), ("500u", fit.LOAD_HIGH)):
        values[f"vsg_{label}"] = fit.gate_voltage(values, current, vsd, ut)
    values["sense_points"] = [fit.gate_voltage(values, current, vsd, ut) for current in SENSE_LOADS]


def main():
    try:
        bench = Bench(os.environ)
        ut = fit.thermal_voltage(bench.temperature)
        values = {}

        log("compiling model/nitidrail.va")
        osdi = bench.compile_model()

        # block runs, the pass device first, since the others are fitted at its gate voltages
        passing = fit.read_fit_lines(bench.run("model_pass"))
        fit_pass(bench, passing, values, ut)
        points = " ".join(f"{gate:.4f}" for gate in values["sense_points"])
        adapt = fit.read_fit_lines(bench.run("model_adapt", {
            "@SENSE_POINTS@": points, "@VSG_LOW@": f"{values['vsg_10u']:.4f}",
            "@VSG_HIGH@": f"{values['vsg_500u']:.4f}"}))
        fit_adapt(bench, adapt, values, ut)
        fit_tail(bench, adapt, values, ut)
        extras = " ".join(f"{extra:g}" for extra in REPLICA_EXTRA)
        core = fit.read_fit_lines(bench.run("model_core", {
            "@TAIL_EXTRA@": f"{values['tail_added_500u']:.4g}", "@VSG_HIGH@": f"{values['vsg_500u']:.4f}",
            "@REPLICA_EXTRA@": extras}))
        fit_core(bench, core, values)
        bench.run("model_cout")
        frequency, (current,) = fit.read_complex(bench.path("model_cout_ac.txt"), 1)
        values["cl_block"] = fit.node_capacitance(frequency, -current, (1e5, 1e6))
        tokens = {"@VSG_LOW@": f"{values['vsg_10u']:.4f}", "@VSG_HIGH@": f"{values['vsg_500u']:.4f}"}
        rest = fit.read_fit_lines(bench.run("model_fast_rest", tokens))
        tokens.update(held_levels(rest, bench.vdd))
        held = fit.read_fit_lines(bench.run("model_fast", tokens))
        fit_fast(bench, rest, held, values, ut)
        fit_switch(bench, held, values, ut)

        # load steps on the transistors, whose settled start gives the quiescent current
        bench.run("model_step_transistors")
        steps = {}
        time, (vout, _, vin_current) = fit.read_real(bench.path("model_step_transistors.txt"), 3)
        steps["transistors"] = fit.undershoot(time, vout)
        steps["transistors"]["iq"] = -fit.window_average(time, vin_current, fit.SETTLED) - fit.LOAD_LOW
        values["iq"] = steps["transistors"]["iq"]
        bench.run("model_edge_transistors")
        time, (vout,) = fit.read_real(bench.path("model_edge_transistors.txt"), 1)
        steps["fast_transistors"] = fit.undershoot(time, vout, FAST_SETTLED, FAST_STEP)

        # model parameters
        values["rbias"] = values["ibias_v"] / values["ibias_a"]
        values["ibias_nom"] = values["ibias_a"]
        values["itail"] = values["tail_a"]
        values["itail_boost"] = values["tail_boost_a"]
        values["vsg1"] = values["vsg_v"]
        values["cpg"] = values["cpg_core"] + values["cgs_pass"] + values["cpg_fast"]
        values["cl"] = values["cl_block"] + values["cdrain_pass"] + values["cvout_core"]
        values["ctail"] = values["ctail_block"] + values["ctail_fast"]
        values["tau_mirror"] = values["tau_mirror_low"] * (values["itail"] / values["tail_low_a"]) \
            ** -values["tau_exponent"]

        # the other legs' supply current is what the model's own legs leave of the transistors'
        values["iq_other"] = 0.0
        card = bench.path(f"{CARD_NAME}.lib")
        card.write_text(fit.model_card(CARD_NAME, values))
        model_tokens = {"@OSDI@": str(osdi), "@MODEL_CARD@": str(card)}
        found = fit.read_fit_lines(bench.run("model_rest", model_tokens))
        values["iq_legs"] = fit.scalar(found, "vin_a", "model_rest.log") - fit.LOAD_LOW
        values["iq_other"] = values["iq"] - values["iq_legs"]
        card.write_text(fit.model_card(CARD_NAME, values))

        # load steps on the model
        bench.run("model_step_model", model_tokens)
        time, (vout, _, vin_current) = fit.read_real(bench.path("model_step_model.txt"), 3)
        steps["model"] = fit.undershoot(time, vout)
        steps["model"]["iq"] = -fit.window_average(time, vin_current, fit.SETTLED) - fit.LOAD_LOW
        ratio = fit.undershoot_ratio(steps["model"]["undershoot_mv"], steps["transistors"]["undershoot_mv"])
        bench.run("model_edge_model", model_tokens)
        time, (vout,) = fit.read_real(bench.path("model_edge_model.txt"), 1)
        steps["fast_model"] = fit.undershoot(time, vout, FAST_SETTLED, FAST_STEP)
    except fit.FitError as problem:
        print(f"model: failed: {problem}", flush=True)
        return 1

    figures = [
        ("undershoot_ratio", ratio),
        ("undershoot_transistors_mv", steps["transistors"]["undershoot_mv"]),
        ("undershoot_model_mv", steps["model"]["undershoot_mv"]),
        ("undershoot_fast_transistors_mv", steps["fast_transistors"]["undershoot_mv"]),
        ("undershoot_fast_model_mv", steps["fast_model"]["undershoot_mv"]),
        ("vstart_transistors_v", steps["transistors"]["vstart"]),
        ("vstart_model_v", steps["model"]["vstart"]),
        ("gm1_us", 1e6 * values["gm1"]),
        ("vos1_mv", 1e3 * values["vos1"]),
        ("ro1_mohm", 1e-6 / values["go1"]),
        ("itail_ua", 1e6 * values["itail"]),
        ("itail_boost_ua", 1e6 * values["itail_boost"]),
        ("gm1_exponent", values["gm1_exponent"]),
        ("cpg_pf", 1e12 * values["cpg"]),
        ("cc_pf", 1e12 * values["cc"]),
        ("rc_kohm", 1e-3 * values["rc"]),
        ("rc_boost_kohm", 1e-3 * values["rc_boost"]),
        ("ilim_ua", 1e6 * values["ilim"]),
        ("rc_exponent", values["rc_exponent"]),
        ("ilim_exponent", values["ilim_exponent"]),
        ("sense_ratio", values["sense_ratio"]),
        ("ioffset_na", 1e9 * values["ioffset"]),
        ("csense_pf", 1e12 * values["csense"]),
        ("ktail", values["ktail"]),
        ("tail_ceiling_ua", 1e6 * values["tail_ceiling"]),
        ("tail_added_500u_ua", 1e6 * values["tail_added_500u"]),
        ("krep", values["krep"]),
        ("rep_ceiling_ua", 1e6 * values["rep_ceiling"]),
        ("cf_pf", 1e12 * values["cf"]),
        ("cu_pf", 1e12 * values["cu"]),
        ("rest_n_na", 1e9 * values["rest_n"]),
        ("rest_p_na", 1e9 * values["rest_p"]),
        ("cct_pf", 1e12 * values["cct"]),
        ("switch_kohm", 1e-3 * VOUT_SWITCH_DROP / float(fit.ekv_current(
            unstore(values, "sw"), fit.VOUT - values["vtail"], VOUT_SWITCH_DROP, ut, values["vtail"]))),
        ("ctail_pf", 1e12 * values["ctail"]),
        ("tail_direct", values["tail_direct"]),
        ("tau_mirror_ns", 1e9 * values["tau_mirror"]),
        ("tau_exponent", values["tau_exponent"]),
        ("km", values["km"]),
        ("kn", values["kn"]),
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
