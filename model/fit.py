"""Parameter fit of the nitidrail model."""

import math
import re
from pathlib import Path

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5
VREF = 1.0
VOUT = 1.2
LOAD_LOW = 10e-6
LOAD_HIGH = 500e-6

# band of the compensation fit, below the parasitic poles of node x
BAND = (30e3, 1.1e6)

# pass device fit range, the load range with the divider and a margin
PASS_RANGE = (1e-6, 1.5e-3)
PASS_RMS_LIMIT = 0.05

# load-step windows, as in the load-step bench
SETTLED = (30e-6, 40e-6)
STEP = (40e-6, 90e-6)


class FitError(Exception):
    pass


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_Q * (temperature + 273.15)


# Readers

def read_table(path, columns):
    """The numbers of an ngspice wrdata file, which must have exactly this many columns."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"missing {path}")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise FitError(f"{path}:{number}: {len(fields)} columns, not {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}:{number}: value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise FitError(f"{path}: fewer than two rows")
    return np.array(rows)


def read_real(path, count):
    """x and count real vectors of a wrdata file."""
    table = read_table(path, 2 * count)
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def read_complex(path, count):
    """Frequency and count complex vectors of a wrdata file of an AC analysis."""
    table = read_table(path, 3 * count)
    return table[:, 0], [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(count)]


FIT_LINE = re.compile(r"^fit (\w+)((?: \S+)+)\s*$")


def read_fit_lines(path):
    """The 'fit NAME VALUE ...' lines of an ngspice log, as lists of number tuples by name."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"missing {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.startswith("fit "):
            continue
        match = FIT_LINE.match(line)
        if not match:
            raise FitError(f"{path}: unreadable line {line!r}")
        try:
            values = tuple(float(field) for field in match.group(2).split())
        except ValueError:
            raise FitError(f"{path}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}: value that is not finite in {line!r}")
        found.setdefault(match.group(1), []).append(values)
    return found


def scalar(found, name, path="log"):
    """One value that a log printed exactly once."""
    if name not in found:
        raise FitError(f"{path}: no value of {name}")
    if len(found[name]) != 1 or len(found[name][0]) != 1:
        raise FitError(f"{path}: {name} printed {len(found[name])} times")
    return found[name][0][0]


# First stage

def first_stage(vfb, current, span=0.0125):
    """Offset, gm1 and the largest source and sink currents of the first stage from a sweep of vfb
    against the fixed vref. The output current is positive into the pass gate."""
    order = np.argsort(vfb)
    vd, current = vfb[order] - VREF, current[order]
    signs = np.sign(current)
    crossings = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    if len(crossings) != 1:
        raise FitError(f"first stage output crosses zero {len(crossings)} times")
    low = crossings[0]
    offset = vd[low] - current[low] * (vd[low + 1] - vd[low]) / (current[low + 1] - current[low])
    near = np.abs(vd - offset) <= span
    if near.sum() < 3:
        raise FitError("too few sweep points near the crossing")
    gm1 = np.polyfit(vd[near], current[near], 1)[0]
    if gm1 <= 0:
        raise FitError(f"first stage output falls with vfb ({gm1:.3g} S)")
    return {"vos1": offset, "gm1": gm1, "source_max": current.max(), "sink_max": -current.min()}


def output_conductance(frequency, gate_admittance):
    """Real part of the pass-gate admittance at the lowest frequency."""
    conductance = gate_admittance[np.argmin(frequency)].real
    if conductance <= 0:
        raise FitError(f"first stage output conductance {conductance:.3g} S is not positive")
    return conductance


def node_capacitance(frequency, admittance, band):
    """Mean capacitance of an admittance over a band."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not inside.any():
        raise FitError(f"no AC point between {band[0]:.3g} and {band[1]:.3g} Hz")
    return float(np.mean(admittance[inside].imag / (2 * math.pi * frequency[inside])))


# Compensation branch

def series_rc(frequency, admittance, band=BAND):
    """CC and RC of a series branch from its admittance: Z = RC + 1/(j w CC), by least squares over the band."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 2:
        raise FitError("fewer than two AC points in the compensation band")
    omega = 2 * math.pi * frequency[inside]
    if np.any(admittance[inside] == 0):
        raise FitError("zero admittance in the compensation band")
    impedance = 1 / admittance[inside]
    resistance = float(np.mean(impedance.real))
    elastance = float(-np.sum(impedance.imag / omega) / np.sum(1 / omega**2))
    if resistance <= 0 or elastance <= 0:
        raise FitError(f"branch is not a series RC (R {resistance:.3g}, 1/C {elastance:.3g})")
    return {"cc": 1 / elastance, "rc": resistance}


def current_limit(time, current, start):
    """Peak current drawn from the pass gate after it starts to fall, above its level just before."""
    before = time < start
    if not before.any() or before.all():
        raise FitError("the fall of the pass gate lies outside the run")
    return float(current[~before].max() - current[before][-1])


# Pass device

def ekv_current(params, vsg, vsd, ut):
    """Drain current of the EKV pass device, as the model computes it."""
    pinch = (vsg - params["vt"]) / params["n"]
    forward = np.logaddexp(0, pinch / (2 * ut)) ** 2
    reverse = np.logaddexp(0, (pinch - vsd) / (2 * ut)) ** 2
    return params["is"] * (forward - reverse) * (1 + params["lambda"] * np.abs(vsd))


def fit_pass(vsg, vsd, current, ut, limits=PASS_RANGE, iterations=200):
    """is, vt, n and lambda of the EKV pass device by Levenberg-Marquardt on log current."""
    inside = (current >= limits[0]) & (current <= limits[1])
    if inside.sum() < 8:
        raise FitError("fewer than eight pass device points in the fit range")
    vsg, vsd, current = vsg[inside], vsd[inside], current[inside]

    # start from the weak-inversion slope and the gate voltage at 20 uA
    weak = current < 10 * limits[0]
    if weak.sum() >= 2:
        slope = np.polyfit(vsg[weak], np.log(current[weak]), 1)[0]
        n0 = min(max(1 / (slope * ut), 1.0), 3.0)
    else:
        n0 = 1.4
    order = np.argsort(current)
    vt0 = float(np.interp(math.log(20e-6), np.log(current[order]), vsg[order]))
    start = np.array([math.log(20e-6 / math.log(2) ** 2), vt0, math.log(n0), 0.05])

    def unpack(vector):
        return {"is": math.exp(vector[0]), "vt": vector[1], "n": math.exp(vector[2]), "lambda": vector[3]}

    def residual(vector):
        model = ekv_current(unpack(vector), vsg, vsd, ut)
        if np.any(model <= 0):
            return np.full(len(current), 1e3)
        return np.log(model / current)

    vector, damping = start, 1e-3
    error = residual(vector)
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(vector)))
        for index in range(len(vector)):
            delta = np.zeros_like(vector)
            delta[index] = 1e-6
            jacobian[:, index] = (residual(vector + delta) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
        trial = residual(vector + step)
        if np.sum(trial**2) < np.sum(error**2):
            vector, error, damping = vector + step, trial, damping / 3
            if np.max(np.abs(step)) < 1e-9:
                break
        else:
            damping *= 4
            if damping > 1e9:
                break
    rms = float(np.sqrt(np.mean(error**2)))
    if rms > PASS_RMS_LIMIT:
        raise FitError(f"pass device fit leaves {100 * rms:.1f} % rms error")
    params = unpack(vector)
    if params["lambda"] < 0:
        raise FitError(f"pass device lambda {params['lambda']:.3g} /V is negative")
    params["rms"] = rms
    return params


def gate_voltage(params, target, vsd, ut):
    """VSG at which the fitted pass device carries the target current, by bisection."""
    low, high = params["vt"] - 1.0, params["vt"] + 2.0
    if not ekv_current(params, low, vsd, ut) < target < ekv_current(params, high, vsd, ut):
        raise FitError(f"the fitted pass device does not reach {target:.3g} A")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if ekv_current(params, middle, vsd, ut) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def pass_small_signal(params, target, vsd, ut, step=1e-4):
    """gm6 and gds of the fitted pass device at a drain current."""
    vsg = gate_voltage(params, target, vsd, ut)
    gm = (ekv_current(params, vsg + step, vsd, ut) - ekv_current(params, vsg - step, vsd, ut)) / (2 * step)
    gds = (ekv_current(params, vsg, vsd + step, ut) - ekv_current(params, vsg, vsd - step, ut)) / (2 * step)
    return vsg, float(gm), float(gds)


def at_current(points, target):
    """Interpolate the columns of (current, value, ...) rows at a current, on a log scale of current."""
    points = np.array(sorted(points))
    if not points[0, 0] <= target <= points[-1, 0]:
        raise FitError(f"{target:.3g} A lies outside the pass device points")
    return [float(np.interp(math.log(target), np.log(points[:, 0]), points[:, column]))
            for column in range(1, points.shape[1])]


def mean_between(points, low, high):
    """Mean of a function given as (x, value) rows over [low, high], by the trapezoid rule."""
    points = np.array(sorted(points))
    if high <= low or not points[0, 0] <= low or not high <= points[-1, 0]:
        raise FitError(f"cannot average between {low:.3g} and {high:.3g}")
    grid = np.union1d(points[(points[:, 0] > low) & (points[:, 0] < high), 0], [low, high])
    values = np.interp(grid, points[:, 0], points[:, 1])
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (high - low))


# Load step

def window_average(time, value, window):
    """Time average of a waveform over a window, by the trapezoid rule on the simulator's points."""
    if time[0] > window[0] or time[-1] < window[1]:
        raise FitError(f"run from {time[0]:.3g} to {time[-1]:.3g} s misses {window}")
    grid = np.union1d(time[(time > window[0]) & (time < window[1])], window)
    values = np.interp(grid, time, value)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (window[1] - window[0]))


def undershoot(time, vout, settled=SETTLED, step=STEP):
    """Settled level before the step, lowest vout during it, and the drop in mV."""
    if np.any(np.diff(time) <= 0):
        raise FitError("time does not increase")
    start = window_average(time, vout, settled)
    if time[-1] < step[1]:
        raise FitError(f"run ends at {time[-1]:.3g} s, before the step window ends")
    inside = (time >= step[0]) & (time <= step[1])
    lowest = float(vout[inside].min())
    return {"vstart": start, "vlow": lowest, "undershoot_mv": 1000 * (start - lowest)}


def undershoot_ratio(model_mv, transistors_mv):
    """Model error as a share of 25 % of the transistors' undershoot or 10 mV, whichever is larger."""
    for value in (model_mv, transistors_mv):
        if not math.isfinite(value):
            raise FitError("undershoot that is not finite")
    return abs(model_mv - transistors_mv) / max(0.25 * transistors_mv, 10.0)


# Model card

CARD_ORDER = ["rbias", "ibias_nom", "iq_other", "itail", "itail_boost", "gm1", "vos1", "go1", "vsg1", "cpg",
              "cc", "rc", "rc_boost", "ilim", "is", "vt", "n", "lambda", "cgd", "cl", "rtop", "rbot", "grep"]


def model_card(name, params):
    """An ngspice .model line of the Verilog-A model with every fitted parameter."""
    missing = [key for key in CARD_ORDER if key not in params]
    if missing:
        raise FitError(f"no value of {', '.join(missing)}")
    for key in CARD_ORDER:
        if not math.isfinite(params[key]):
            raise FitError(f"{key} is not finite")
    fields = " ".join(f"{key}={params[key]:.8g}" for key in CARD_ORDER)
    return f".model {name} nitidrail_model {fields}\n"
