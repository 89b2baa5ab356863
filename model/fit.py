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


def power_law(x, y):
    """Exponent of y against x by least squares on a log-log scale."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) < 2 or len(x) != len(y):
        raise FitError("a power law needs two or more points")
    if np.any(x <= 0) or np.any(y <= 0):
        raise FitError("a power law needs positive values")
    if np.ptp(np.log(x)) < 1e-3:
        raise FitError("a power law needs distinct points")
    return float(np.polyfit(np.log(x), np.log(y), 1)[0])


# Levenberg-Marquardt

def least_squares(residual, start, iterations=200, step=1e-6):
    """The parameter vector that minimises the sum of squared residuals, from a start vector, with
    a forward-difference Jacobian. Returns the vector and its residuals."""
    vector, damping = np.array(start, dtype=float), 1e-3
    error = residual(vector)
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(vector)))
        for index in range(len(vector)):
            delta = np.zeros_like(vector)
            delta[index] = step
            jacobian[:, index] = (residual(vector + delta) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        try:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
        except np.linalg.LinAlgError:
            raise FitError("singular fit") from None
        trial = residual(vector + change)
        if np.sum(trial**2) < np.sum(error**2):
            vector, error, damping = vector + change, trial, damping / 3
            if np.max(np.abs(change)) < 1e-9:
                break
        else:
            damping *= 4
            if damping > 1e9:
                break
    return vector, error


# MOS devices

def ekv_current(params, vgs, vds, ut, vsb=0.0):
    """Drain current of an EKV device as the model computes it, with magnitudes for a PMOS. The
    pinch-off voltage is taken from the bulk, so a source above the bulk (vsb) gives the body effect."""
    pinch = (vgs + vsb - params["vt"]) / params["n"]
    forward = np.logaddexp(0, (pinch - vsb) / (2 * ut)) ** 2
    reverse = np.logaddexp(0, (pinch - vsb - vds) / (2 * ut)) ** 2
    return params["is"] * (forward - reverse) * (1 + params.get("lambda", 0.0) * np.abs(vds))

def log_ratio(model, target):
    """Log of model over target, or a large residual where the model is not positive and finite."""
    if np.any(model <= 0) or not np.all(np.isfinite(model)):
        return np.full(len(target), 1e3)
    return np.log(model / target)


def fit_within(residual, start, rms_limit, label):
    """Least-squares fit that fails when the rms residual exceeds rms_limit."""
    vector, error = least_squares(residual, start)
    rms = float(np.sqrt(np.mean(error**2)))
    if rms > rms_limit:
        raise FitError(f"{label} fit leaves {100 * rms:.1f} % rms error")
    return vector, rms



def fit_ekv(vgs, vds, current, ut, limits, reference, vsb=None, with_lambda=False, rms_limit=0.05,
            name="device"):
    """is, vt, n (and lambda) of an EKV device by Levenberg-Marquardt on log current, over the points
    whose current lies within the limits. reference is a current near the middle of the range."""
    vsb = np.zeros_like(vgs) if vsb is None else vsb
    inside = (current >= limits[0]) & (current <= limits[1])
    if inside.sum() < 8:
        raise FitError(f"fewer than eight {name} points in the fit range")
    vgs, vds, vsb, current = vgs[inside], vds[inside], vsb[inside], current[inside]
    if np.ptp(vgs + vsb) < 0.05:
        raise FitError(f"{name} points have one gate level, which cannot tell vt from n")

    # start from the weak-inversion slope and the gate voltage at the reference current
    weak = current < 10 * current.min()
    if weak.sum() >= 2 and np.ptp(vgs[weak]) > 0:
        slope = np.polyfit(vgs[weak], np.log(current[weak]), 1)[0]
        n0 = min(max(1 / (slope * ut), 1.0), 3.0)
    else:
        n0 = 1.4
    order = np.argsort(current)
    vt0 = float(np.interp(math.log(reference), np.log(current[order]), (vgs + vsb)[order]))
    start = [math.log(reference / math.log(2) ** 2), vt0, math.log(n0)] + ([0.05] if with_lambda else [])

    def unpack(vector):
        params = {"is": math.exp(vector[0]), "vt": vector[1], "n": math.exp(vector[2])}
        if with_lambda:
            params["lambda"] = vector[3]
        return params

    def residual(vector):
        return log_ratio(ekv_current(unpack(vector), vgs, vds, ut, vsb), current)

    vector, rms = fit_within(residual, start, rms_limit, name)
    params = unpack(vector)
    if params.get("lambda", 0.0) < 0:
        raise FitError(f"{name} lambda {params['lambda']:.3g} /V is negative")
    params["rms"] = rms
    return params


# Pass device

def fit_pass(vsg, vsd, current, ut, limits=PASS_RANGE):
    """is, vt, n and lambda of the EKV pass device."""
    return fit_ekv(vsg, vsd, current, ut, limits, 20e-6, with_lambda=True, rms_limit=PASS_RMS_LIMIT,
                   name="pass device")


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


# Load sense and adaptive bias

def sense_ratio(ipass, isense, limits):
    """Pass current over sense current, a geometric mean over the pass currents within the limits."""
    inside = (ipass >= limits[0]) & (ipass <= limits[1])
    if inside.sum() < 3:
        raise FitError("fewer than three sense points in the load range")
    if np.any(isense[inside] <= 0):
        raise FitError("sense current that is not positive in the load range")
    return float(np.exp(np.mean(np.log(ipass[inside] / isense[inside]))))


def sense_node_current(params, voltage, ut):
    """Current that the sense node takes at a voltage: the offset leg, which leaves saturation below
    its knee, and the diode of the mirrors."""
    leg = params["ioffset"] * (1 - np.exp(-voltage / params["knee"]))
    return leg + ekv_current(params, voltage, voltage, ut)


def fit_sense_node(voltage, current, ut, limits, rms_limit=0.1):
    """ioffset, knee and the diode's is, vt and n of the sense node from its voltage against the sense
    current, by Levenberg-Marquardt on log current."""
    inside = (current >= limits[0]) & (current <= limits[1])
    if inside.sum() < 8:
        raise FitError("fewer than eight sense node points in the fit range")
    order = np.argsort(voltage[inside])
    voltage, current = voltage[inside][order], current[inside][order]
    if np.any(np.diff(current) <= 0):
        raise FitError("sense current does not rise with the sense node")

    # the offset leg's plateau is where the node rises fastest against log current
    rise = np.diff(voltage) / np.diff(np.log(current))
    plateau = int(np.argmax(rise))
    offset0 = float(current[plateau])
    diode = current - offset0
    above = diode > 2 * offset0
    if above.sum() < 3:
        raise FitError("too few sense node points above the offset")
    slope = np.polyfit(voltage[above][:5], np.log(diode[above][:5]), 1)[0]
    n0 = min(max(1 / (slope * ut), 1.0), 3.0)
    reference = float(np.exp(np.mean(np.log(diode[above]))))
    vt0 = float(np.interp(math.log(reference), np.log(diode[above]), voltage[above]))
    start = [math.log(offset0), math.log(ut), math.log(reference / math.log(2) ** 2), vt0, math.log(n0)]

    def unpack(vector):
        return {"ioffset": math.exp(vector[0]), "knee": math.exp(vector[1]), "is": math.exp(vector[2]),
                "vt": vector[3], "n": math.exp(vector[4])}

    def residual(vector):
        return log_ratio(sense_node_current(unpack(vector), voltage, ut), current)

    vector, rms = fit_within(residual, start, rms_limit, "sense node")
    params = unpack(vector)
    params["rms"] = rms
    return params


def capped(current, gain, ceiling, sharpness):
    """A gain that runs smoothly into a ceiling."""
    linear = gain * np.maximum(current, 0)
    return linear / (1 + (linear / ceiling) ** sharpness) ** (1 / sharpness)


def fit_capped(current, added, offset=0.0, rms_limit=0.05, name="mirror"):
    """gain, ceiling and sharpness of capped() from an input current and the current added at the
    output, by least squares relative to the largest output. offset is the input at which the output
    is counted from."""
    if len(current) < 5:
        raise FitError(f"fewer than five {name} points")
    scale = float(np.max(np.abs(added)))
    if scale <= 0:
        raise FitError(f"{name} adds no current")
    small = added < 0.3 * scale
    if small.sum() < 2 or np.ptp(current[small]) <= 0:
        raise FitError(f"too few {name} points below its ceiling")
    gain0 = float(np.polyfit(current[small], added[small], 1)[0])
    if gain0 <= 0:
        raise FitError(f"{name} output falls as its input rises")
    start = [math.log(gain0), math.log(scale), math.log(2.0)]

    def unpack(vector):
        return math.exp(vector[0]), math.exp(vector[1]), min(math.exp(vector[2]), 20.0)

    def residual(vector):
        gain, ceiling, sharpness = unpack(vector)
        return (capped(current, gain, ceiling, sharpness) - capped(offset, gain, ceiling, sharpness) - added) / scale

    vector, rms = fit_within(residual, start, rms_limit, name)
    gain, ceiling, sharpness = unpack(vector)
    return {"gain": gain, "ceiling": ceiling, "sharpness": sharpness, "rms": rms}


# Fast paths

def falling_path(source, source_current, gate_current):
    """Common-gate and diode currents of the falling path from a sweep of its held source node. The
    common-gate device is off at the top of the sweep, so the pass-gate current there is its zero.
    source_current flows into the holding source, gate_current into the pass-gate source."""
    order = np.argsort(source)
    source, source_current, gate_current = source[order], source_current[order], gate_current[order]
    common_gate = gate_current[-1] - gate_current
    diode = common_gate - source_current
    if common_gate[0] <= 0 or diode[-1] <= 0:
        raise FitError("the falling path's currents have the wrong sign")
    return source, common_gate, diode


def rising_path(source, source_current, gate_current, gate_level):
    """Common-gate and diode currents of the rising path from a sweep of its held source node. The
    common-gate device carries nothing where its source meets the pass gate."""
    order = np.argsort(source)
    source, source_current, gate_current = source[order], source_current[order], gate_current[order]
    if not source[0] < gate_level < source[-1]:
        raise FitError(f"the rising path sweep does not pass the pass gate at {gate_level:.3g} V")
    common_gate = gate_current - float(np.interp(gate_level, source, gate_current))
    diode = common_gate + source_current
    if common_gate[-1] <= 0 or diode[0] <= 0:
        raise FitError("the rising path's currents have the wrong sign")
    return source, common_gate, diode


def fit_gate_line(voltage, injected, ut, limits, rms_limit=0.05, name="gate line"):
    """is, vt and n of a stack of diodes taken as one EKV diode, and the rest current that it carries,
    from its voltage against a current forced into it."""
    order = np.argsort(injected)
    voltage, injected = voltage[order], injected[order]
    if len(voltage) < 8 or np.any(np.diff(voltage) <= 0):
        raise FitError(f"{name} voltage does not rise with the forced current")

    # the rest current makes log(rest + injected) straightest against voltage at small injection,
    # where the stack is in weak inversion
    small = injected <= 0.05 * injected[-1]
    if small.sum() < 5:
        raise FitError(f"too few {name} points at small injection")
    best = None
    for rest in np.logspace(-12, math.log10(injected[small][-1]), 241):
        slope, intercept = np.polyfit(voltage[small], np.log(rest + injected[small]), 1)
        spread = np.sum((np.log(rest + injected[small]) - slope * voltage[small] - intercept) ** 2)
        if best is None or spread < best[0]:
            best = (spread, rest, slope)
    _, rest0, slope = best
    if slope <= 0:
        raise FitError(f"{name} current falls as its voltage rises")
    total = rest0 + injected
    n0 = min(max(1 / (slope * ut), 1.0), 6.0)
    reference = float(np.exp(np.mean(np.log(total))))
    vt0 = float(np.interp(math.log(reference), np.log(total), voltage))
    start = [math.log(rest0), math.log(reference / math.log(2) ** 2), vt0, math.log(n0)]

    def unpack(vector):
        return {"rest": math.exp(vector[0]), "is": math.exp(vector[1]), "vt": vector[2], "n": math.exp(vector[3])}

    inside = (injected + rest0 >= limits[0]) & (injected + rest0 <= limits[1])
    if inside.sum() < 8:
        raise FitError(f"fewer than eight {name} points in the fit range")

    def residual(vector):
        params = unpack(vector)
        return log_ratio(ekv_current(params, voltage[inside], voltage[inside], ut), params["rest"] + injected[inside])

    vector, rms = fit_within(residual, start, rms_limit, name)
    params = unpack(vector)
    params["rms"] = rms
    return params


# Tail coupling

def tail_admittance(frequency, tail_voltage, band=(1e4, 1e6)):
    """Conductance at the lowest frequency and mean capacitance over a band of the tail node, from
    its voltage for a unit current drawn out of it."""
    if np.any(tail_voltage == 0):
        raise FitError("tail voltage of zero")
    admittance = -1 / tail_voltage
    conductance = float(admittance[np.argmin(frequency)].real)
    if conductance <= 0:
        raise FitError(f"tail conductance {conductance:.3g} S is not positive")
    capacitance = node_capacitance(frequency, admittance, band)
    if capacitance <= 0:
        raise FitError(f"tail capacitance {capacitance:.3g} F is not positive")
    return {"conductance": conductance, "capacitance": capacitance}


def pair_spec(current, conductance, ut):
    """Specific current of the input pair taken as one EKV device driven at its source, from the tail
    current and the tail conductance. Their ratio, at least ut, sets the inversion level."""
    if current <= 0 or conductance <= 0:
        raise FitError("tail current and conductance must be positive")
    ratio = current / (conductance * ut)
    if ratio <= 1:
        raise FitError(f"tail conductance {conductance:.3g} S exceeds the weak-inversion limit")

    # softplus(x) / sigmoid(x) rises from 1 with x, so the level is found by bisection
    low, high = -40.0, 200.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if np.logaddexp(0, middle) * (1 + math.exp(-middle)) < ratio:
            low = middle
        else:
            high = middle
    return current / float(np.logaddexp(0, middle)) ** 2


def mirror_lag(frequency, gate_current, pair_current, band=(1e4, 1e7)):
    """Direct share and mirror time constant of the first stage, from the current into the held pass
    gate for the pair current that a current drawn from the tail brings. The vref side passes its
    share at once and the mirror returns the rest late: H = -direct + (1 - direct) / (1 + j w tau)."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 5:
        raise FitError("fewer than five tail AC points in the band")
    if np.any(pair_current[inside] == 0):
        raise FitError("pair current of zero in the tail band")
    omega = 2 * math.pi * frequency[inside]
    measured = gate_current[inside] / pair_current[inside]

    # the quadrature part at low frequency gives the start of tau
    slow = int(np.argmin(omega))
    tau0 = -measured[slow].imag / (0.5 * omega[slow])
    if tau0 <= 0:
        raise FitError("the pass-gate current does not lag the pair current")

    def residual(vector):
        direct, tau = vector[0], math.exp(vector[1])
        error = -direct + (1 - direct) / (1 + 1j * omega * tau) - measured
        return np.concatenate([error.real, error.imag])

    vector, error = least_squares(residual, [0.5, math.log(tau0)])
    rms = float(np.sqrt(np.mean(error**2)))
    if rms > 0.05:
        raise FitError(f"mirror lag fit leaves {rms:.3f} rms error")
    direct, tau = float(vector[0]), math.exp(vector[1])
    if not 0 < direct < 1:
        raise FitError(f"direct share {direct:.3g} lies outside 0 to 1")
    return {"direct": direct, "tau": tau, "rms": rms}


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
              "cc", "rc", "rc_boost", "ilim", "is", "vt", "n", "lambda", "cgd", "cl", "rtop", "rbot", "grep",
              "sense_ratio", "ioffset", "offset_knee", "is_sense", "vt_sense", "n_sense", "csense",
              "ktail", "tail_ceiling", "tail_sharpness", "krep", "rep_ceiling", "rep_sharpness", "irep",
              "rc_exponent", "ilim_exponent", "gm1_exponent",
              "cf", "csn", "is_dn", "vt_dn", "n_dn", "is_cgn", "vt_cgn", "n_cgn", "ifeed_n",
              "is_gn", "vt_gn", "n_gn", "cgn", "cgs_n", "km", "lim_m", "sharp_m",
              "cu", "csp", "is_dp", "vt_dp", "n_dp", "is_cgp", "vt_cgp", "n_cgp", "ileg_p",
              "is_gp", "vt_gp", "n_gp", "cgp", "cgs_p", "kn", "lim_n", "sharp_n",
              "cct", "cct_node", "is_sw", "vt_sw", "n_sw", "vtail", "ctail", "is_pair", "tail_direct",
              "tau_mirror", "tau_exponent"]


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
