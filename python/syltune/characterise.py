# Syltune model parameters

import math

import numpy as np
from scipy.optimize import least_squares

from syltune.measure import MeasurementError, _values

PORTS = ("r", "g", "s", "o", "c")
BITS = 4


class CharacterisationError(ValueError):
    pass


def _array(name, value, complex_ok=True):
    try:
        return _values(name, value, complex_ok)
    except MeasurementError as error:
        raise CharacterisationError(str(error)) from None


def _frequencies(freq_hz, length):
    freq = _array("frequency", freq_hz, complex_ok=False)
    if freq.ndim != 1 or freq.size != length:
        raise CharacterisationError(f"frequency has {freq.size} points, the admittance {length}")
    if np.any(freq <= 0):
        raise CharacterisationError("frequency must be positive")
    return freq


# Admittances

def admittance_fit(freq_hz, admittance):
    """Conductance G and capacitance C of G + jwC, least squares over the frequencies given."""
    y = _array("admittance", admittance)
    if y.ndim != 1:
        raise CharacterisationError("admittance must be one-dimensional")
    omega = 2 * math.pi * _frequencies(freq_hz, y.size)
    conductance = float(np.mean(y.real))
    capacitance = float(np.sum(omega * y.imag) / np.sum(omega**2))
    return conductance, capacitance


def series_rc(freq_hz, admittance):
    """Series resistance and capacitance that give this admittance at this frequency."""
    values = _array("admittance", admittance).reshape(-1)
    if values.size != 1:
        raise CharacterisationError("series_rc takes one admittance at one frequency")
    y = complex(values[0])
    freq = float(_array("frequency", freq_hz, complex_ok=False))
    if freq <= 0:
        raise CharacterisationError("frequency must be positive")
    if y == 0:
        raise CharacterisationError("admittance is zero")
    impedance = 1.0 / y
    if impedance.imag >= 0:
        raise CharacterisationError(f"admittance {y:.4g} is not capacitive")
    if impedance.real <= 0:
        raise CharacterisationError(f"admittance {y:.4g} has no positive series resistance")
    return impedance.real, -1.0 / (2 * math.pi * freq * impedance.imag)


def matrix_from_drives(currents):
    """Y[i][j] from one run per driven port: currents[j][i] is the current into port i with 1 V on port j."""
    ports = sorted(currents)
    for drive in ports:
        if sorted(currents[drive]) != ports:
            raise CharacterisationError(f"the run that drives {drive} reads ports {sorted(currents[drive])}, not {ports}")
    return {(i, j): _array(f"current into {i} driven from {j}", currents[j][i]) for i in ports for j in ports}


# Banks

def bank_bits(admittances, relative=True):
    """The bank at code 0 and what each bit adds, by least squares over all 16 codes.

    admittances maps code to the one-port admittance (a number or an array over frequency),
    or to any other figure that adds up over the bits, such as a supply current.
    Returns the code-0 value, the four bit steps and the largest misfit over the codes,
    as a fraction of the value at that code (relative) or as it is.
    """
    codes = sorted(admittances)
    if codes != list(range(2**BITS)):
        raise CharacterisationError(f"bank admittances need codes 0 to 15, got {codes}")
    values = np.array([_array(f"code {code}", admittances[code]) for code in codes])
    design = np.array([[1.0] + [(code >> bit) & 1 for bit in range(BITS)] for code in codes])
    flat = values.reshape(len(codes), -1)
    solution, *_ = np.linalg.lstsq(design, flat, rcond=None)
    misfit = np.abs(design @ solution - flat)
    if relative:
        if np.any(flat == 0):
            raise CharacterisationError("a code's value is zero, so its misfit has no scale")
        misfit = misfit / np.abs(flat)
    misfit = np.max(misfit)
    shape = np.shape(values[0])
    base = solution[0].reshape(shape)
    steps = [solution[1 + bit].reshape(shape) for bit in range(BITS)]
    return base, steps, float(misfit)


def fit_switching(volts, fraction):
    """Where a switch turns on and over what width, from the fraction of its unit's step against its pin's voltage.

    The fraction is fitted by 0.5 (1 + tanh((v - von) / width)); it must start at 0 and end at 1.
    """
    volts = _array("pin voltage", volts, complex_ok=False)
    fraction = _array("fraction", fraction, complex_ok=False)
    if volts.shape != fraction.shape or volts.size < 8:
        raise CharacterisationError("the pin sweep needs at least 8 points")
    if np.any(np.diff(volts) <= 0):
        raise CharacterisationError("the pin sweep is not increasing")
    if abs(fraction[0]) > 1e-9 or abs(fraction[-1] - 1) > 1e-9:
        raise CharacterisationError("the fraction must run from 0 at the first point to 1 at the last")

    def shape(x):
        return 0.5 * (1 + np.tanh((volts - x[0]) / x[1]))

    middle = float(volts[np.argmin(np.abs(fraction - 0.5))])
    result = least_squares(lambda x: shape(x) - fraction, [middle, 0.05],
                           bounds=([volts[0], 1e-3], [volts[-1], volts[-1] - volts[0]]))
    if not result.success:
        raise CharacterisationError(f"switching fit failed: {result.message}")
    return float(result.x[0]), float(result.x[1]), float(np.max(np.abs(shape(result.x) - fraction)))


# Dividers

def fit_divider(vdd, node, current, tolerance=0.05):
    """Conductances of a resistive divider from VDD to its node and from the node to VSS, against a supply sweep.

    current is the divider's supply current at each supply; points under 0.2 V of supply
    are left out. Returns the upper and lower conductances and the largest misfit of either
    as a fraction of the largest current; a misfit above tolerance raises.
    """
    vdd = _array("supply voltage", vdd, complex_ok=False)
    node = _array("divider voltage", node, complex_ok=False)
    current = _array("divider current", current, complex_ok=False)
    if not vdd.shape == node.shape == current.shape or vdd.ndim != 1:
        raise CharacterisationError("the supply sweep's voltages and current differ in shape")
    if np.any(np.diff(vdd) <= 0):
        raise CharacterisationError("the supply sweep is not increasing")
    used = vdd >= 0.2
    if np.count_nonzero(used) < 8:
        raise CharacterisationError("the supply sweep needs at least 8 points at 0.2 V or more")
    vdd, node, current = vdd[used], node[used], current[used]
    if np.any(node <= 0) or np.any(node >= vdd):
        raise CharacterisationError("the divider's node leaves the range between VSS and VDD")
    if np.any(current <= 0):
        raise CharacterisationError("the divider draws no current from the supply")

    # least squares of each resistor's current against its own voltage
    upper = float(np.sum(current * (vdd - node)) / np.sum((vdd - node) ** 2))
    lower = float(np.sum(current * node) / np.sum(node**2))
    misfit = max(np.max(np.abs(upper * (vdd - node) - current)), np.max(np.abs(lower * node - current)))
    misfit = float(misfit / np.max(current))
    if misfit > tolerance:
        raise CharacterisationError(f"the divider's current departs from two resistors by {100 * misfit:.2f}% "
                                    f"of its largest value")
    return upper, lower, misfit


# Junctions

def junction_law(volts, base, scale, built_in, grading):
    """base + scale / (1 + V / built_in)^grading, as the model takes it; V is the reverse bias."""
    volts = np.maximum(np.asarray(volts, dtype=float), -0.5 * built_in)
    return base + scale * (1 + volts / built_in) ** (-grading)


def fit_junction(volts, capacitance, tolerance=0.01):
    """base, scale, built-in voltage and grading of a junction law against a sweep of its reverse bias.

    The capacitance must fall as the reverse bias rises; the largest misfit is returned as a
    fraction of the capacitance's change over the sweep, and one above tolerance raises.
    """
    volts = _array("reverse bias", volts, complex_ok=False)
    capacitance = _array("capacitance", capacitance, complex_ok=False)
    if volts.shape != capacitance.shape or volts.ndim != 1 or volts.size < 8:
        raise CharacterisationError("the junction sweep needs at least 8 points of voltage and capacitance")
    if np.any(np.diff(volts) <= 0):
        raise CharacterisationError("the junction sweep is not increasing")
    if volts[0] < 0:
        raise CharacterisationError("the junction sweep reaches forward bias")
    change = capacitance[0] - capacitance[-1]
    if np.any(np.diff(capacitance) >= 0) or change <= 0:
        raise CharacterisationError("the capacitance does not fall as the reverse bias rises")

    def law(x):
        return junction_law(volts, x[0], x[1], x[2], x[3])

    start = [float(capacitance[-1]) - change, 2 * change, 0.7, 0.4]
    bounds = ([-np.inf, 0.0, 0.1, 0.05], [np.inf, np.inf, 3.0, 0.95])
    result = least_squares(lambda x: (law(x) - capacitance) / change, start, bounds=bounds, x_scale="jac")
    if not result.success:
        raise CharacterisationError(f"junction fit failed: {result.message}")
    error = float(np.max(np.abs(law(result.x) - capacitance)) / change)
    if error > tolerance:
        raise CharacterisationError(f"the capacitance departs from a junction law by {100 * error:.2f}% of its change")
    return tuple(float(value) for value in result.x), error


# Noise

def noise_split(out, source, both, tolerance=0.02):
    """Split short-circuit noise densities into a drain-source source and one at each pin.

    out, source and both are the densities of the OUT current, the SRC current and their sum.
    """
    values = [float(_array(name, value, complex_ok=False)) for name, value in
              (("output noise", out), ("source noise", source), ("summed noise", both))]
    if min(values) < 0:
        raise CharacterisationError("a noise density is negative")
    out, source, both = values
    shared = 0.5 * (out + source - both)
    parts = [shared, out - shared, source - shared]
    if min(parts) < -tolerance * max(values):
        raise CharacterisationError(f"noise densities {out:.3g}, {source:.3g} and {both:.3g} do not split")
    return tuple(max(part, 0.0) for part in parts)


# Drain current

MIXED = ((2, 0), (1, 1), (0, 2), (3, 0), (2, 1), (1, 2), (0, 3))
ITERATIONS = 4


def _softplus(value, scale):
    return 2 * scale * np.log1p(np.exp(np.minimum(value / (2 * scale), 80.0)))


def _pull(change):
    """1 + change, kept above zero smoothly and equal to 1 at no change."""
    return (1 + change + np.sqrt((1 + change) ** 2 + 0.01)) / (1 + math.sqrt(1.01))


def drain_current(params, vgs, vds, vcs=None, vsb=0.0):
    """The model's drain current, as in its Verilog-A.

    vgs, vds and vcs are the gate, drain and cascode gate against the source, vsb the source
    against the body. Terms that params leaves out (the cascode, body effect and mixed terms)
    stay off.
    """
    vgs, vds, vsb = (np.asarray(value, dtype=float) for value in (vgs, vds, vsb))
    vcs0 = params.get("vcs0", 0.0)
    vcs = np.asarray(vcs0 if vcs is None else vcs, dtype=float)
    nvt = params["nvt"]
    effective = vgs - params.get("eta", 0.0) * vsb
    overdrive = _softplus(effective - params["vth"], nvt)
    positive = 0.5 * (vds + np.sqrt(vds * vds + 1e-4))
    knee = np.tanh((positive / params["vknee"]) ** params["sharp"]) ** (1 / params["sharp"])
    knee0 = np.tanh((params["vds0"] / params["vknee"]) ** params["sharp"]) ** (1 / params["sharp"])
    law = params["beta"] * overdrive**2 / (1 + params["theta"] * overdrive)
    law = law * _pull(params.get("lam", 0.0) * (vcs - vcs0))
    limit = params["imax"]
    if "vt2" in params:
        cut = (vcs - params["vt2"] + params.get("dibl", 0.0) * (vds - params["vds0"])
               + params.get("cut_gate", 0.0) * (effective - params.get("vgs0", 0.0)))
        limit = limit * (_softplus(cut, nvt) / _softplus(vcs0 - params["vt2"], nvt)) ** 2 + 1e-15
    share = (1 + (law / limit) ** params["kmax"]) ** (-1 / params["kmax"])
    limited = law * share
    base = limited * knee / knee0
    if "id0" not in params:
        return base
    x = params["xw"] * np.tanh((effective - params["vgs0"]) / params["xw"])
    y = params["yw"] * np.tanh((vds - params["vds0"]) / params["yw"])
    poly = sum(params[f"q{i}{j}"] * x**i * y**j for i, j in MIXED)
    return base * (1 + poly / params["id0"])


def fit_square_law(vgs, current, limited=True):
    """beta, vth, nvt, theta, imax and kmax of the limited square law against a sweep of the gate.

    With limited=False the law has no limit (a diode-connected device well inside its range),
    and imax and kmax are left out.
    """
    vgs = _array("gate voltage", vgs, complex_ok=False)
    current = _array("drain current", current, complex_ok=False)
    if vgs.shape != current.shape or vgs.size < 8:
        raise CharacterisationError("the gate sweep needs at least 8 points of voltage and current")
    if np.any(np.diff(vgs) <= 0):
        raise CharacterisationError("the gate sweep is not increasing")
    if np.any(np.diff(current) < 0) or current[-1] <= 0:
        raise CharacterisationError("the drain current does not rise with the gate")
    floor = 0.02 * np.max(current)

    def unpack(x):
        found = {"beta": math.exp(x[0]), "vth": float(x[1]), "nvt": math.exp(x[2]), "theta": float(x[3])}
        if limited:
            found.update(imax=math.exp(x[4]), kmax=float(x[5]))
        return found

    def law(x):
        params = dict(imax=1e9, kmax=1.0, vknee=1.0, sharp=1.0, vds0=100.0)
        return drain_current(dict(params, **unpack(x)), vgs, 100.0)

    start = [math.log(0.05), float(vgs[np.argmax(current > floor)]), math.log(0.04), 0.5]
    lower, upper = [-20, -1, math.log(0.005), 0], [5, 2, math.log(0.5), 20]
    if limited:
        start += [math.log(2 * np.max(current)), 2.0]
        lower, upper = lower + [math.log(1e-6), 0.5], upper + [0, 10]
    result = least_squares(lambda x: (law(x) - current) / (current + floor), start, bounds=(lower, upper))
    if not result.success:
        raise CharacterisationError(f"square-law fit failed: {result.message}")
    error = float(np.max(np.abs(law(result.x) - current) / (current + floor)))
    return unpack(result.x), error


def fit_knee(vds, current, vds0):
    """vknee and sharp of the cascode knee against a sweep of the drain, normalised at vds0.

    The slope at the top of the sweep (output conductance and any load to the supply) is
    taken out first, so the knee holds only the fall of the current at low drain voltage.
    """
    vds = _array("drain voltage", vds, complex_ok=False)
    current = _array("drain current", current, complex_ok=False)
    if vds.shape != current.shape or vds.size < 8:
        raise CharacterisationError("the drain sweep needs at least 8 points of voltage and current")
    if np.any(np.diff(vds) <= 0):
        raise CharacterisationError("the drain sweep is not increasing")
    if not vds[0] <= vds0 <= vds[-1]:
        raise CharacterisationError(f"the drain sweep does not reach {vds0} V")
    top = vds >= vds[-1] - 0.2
    slope = np.polyfit(vds[top], current[top], 1)[0]
    corrected = current + slope * (vds0 - vds)
    reference = float(np.interp(vds0, vds, corrected))
    if reference <= 0:
        raise CharacterisationError("no drain current at the bias")
    shape = corrected / reference

    def knee(x):
        params = {"beta": 1.0, "vth": -10.0, "nvt": 1.0, "theta": 0.0, "imax": 1e9, "kmax": 1.0,
                  "vknee": math.exp(x[0]), "sharp": math.exp(x[1]), "vds0": vds0}
        overdrive = 2.0 * math.log1p(math.exp(10.0 / 2.0))
        return drain_current(params, 0.0, vds) / overdrive**2

    result = least_squares(lambda x: knee(x) - shape, [math.log(0.3), 0.0],
                           bounds=([math.log(0.01), math.log(0.3)], [math.log(3.0), math.log(10.0)]))
    if not result.success:
        raise CharacterisationError(f"knee fit failed: {result.message}")
    return {"vknee": math.exp(result.x[0]), "sharp": math.exp(result.x[1])}, float(np.max(np.abs(knee(result.x) - shape)))


def fit_cascode(sweeps, params):
    """lam, vt2, dibl and cut_gate: the cascode gate's pull on the drain current, where it cuts it,
    and how far the drain and the gate move the cut.

    sweeps is a list of (gate, drain, cascode gate voltages, drain current), each a sweep of
    the cascode gate with the load's supply at the drain voltage. One sweep must be at the
    bias (vgs0, vds0), one at a drain well below it and one at a gate well above it. Each is
    fitted from where its current is a hundredth of its value at vcs0 upward.
    """
    vgs0, vds0, vcs0 = params["vgs0"], params["vds0"], params["vcs0"]
    if not any(abs(gate - vgs0) < 1e-9 and abs(drain - vds0) < 1e-9 for gate, drain, *_ in sweeps):
        raise CharacterisationError(f"no cascode sweep at the bias ({vgs0} V gate, {vds0} V drain)")
    if max((abs(drain - vds0) for _, drain, *_ in sweeps), default=0.0) < 0.1:
        raise CharacterisationError("the cascode sweeps need a drain at least 0.1 V from the bias")
    if max((gate - vgs0 for gate, *_ in sweeps), default=0.0) < 0.05:
        raise CharacterisationError("the cascode sweeps need a gate at least 0.05 V above the bias")
    data = []
    for gate, drain, vcs, current in sweeps:
        where = f"{gate} V gate, {drain} V drain"
        vcs = _array("cascode gate voltage", vcs, complex_ok=False)
        current = _array("drain current", current, complex_ok=False)
        if vcs.shape != current.shape or vcs.size < 8:
            raise CharacterisationError(f"the cascode sweep at {where} needs at least 8 points of voltage and current")
        if np.any(np.diff(vcs) <= 0):
            raise CharacterisationError(f"the cascode sweep at {where} is not increasing")
        if not vcs[0] < vcs0 < vcs[-1]:
            raise CharacterisationError(f"the cascode sweep at {where} does not reach {vcs0} V from both sides")
        reference = float(np.interp(vcs0, vcs, current))
        if reference <= 0 or np.any(np.diff(current) < 0):
            raise CharacterisationError(f"the drain current at {where} does not rise with the cascode gate")
        used = current >= 0.01 * reference
        data.append((gate, drain, vcs[used], current[used], 0.02 * reference))

    def misfit(x):
        trial = dict(params, lam=float(x[0]), vt2=float(x[1]), dibl=float(x[2]), cut_gate=float(x[3]))
        return np.concatenate([(drain_current(trial, gate, drain, vcs) - current) / (current + floor)
                               for gate, drain, vcs, current, floor in data])

    result = least_squares(misfit, [0.5, vcs0 - 0.6, 0.0, 0.0],
                           bounds=([0.0, -1.0, -0.5, -1.0], [5.0, vcs0, 0.5, 1.0]))
    if not result.success:
        raise CharacterisationError(f"cascode fit failed: {result.message}")
    error = float(np.max(np.abs(misfit(result.x))))
    names = ("lam", "vt2", "dibl", "cut_gate")
    return {name: float(value) for name, value in zip(names, result.x)}, error


def polynomial_terms(x, y, value, degree=5):
    """Taylor coefficients up to third order of value(x, y) about (0, 0), by a least-squares polynomial of degree."""
    x, y, value = (_array(name, data, complex_ok=False).reshape(-1)
                   for name, data in (("x", x), ("y", y), ("value", value)))
    if not x.size == y.size == value.size:
        raise CharacterisationError("the grid's voltages and currents differ in size")
    terms = [(i, j) for i in range(degree + 1) for j in range(degree + 1 - i)]
    if x.size < 2 * len(terms) or np.unique(x).size <= degree or np.unique(y).size <= degree:
        raise CharacterisationError(f"a grid of {x.size} points cannot carry a polynomial of degree {degree}")
    design = np.array([x**i * y**j for i, j in terms]).T
    solution, *_ = np.linalg.lstsq(design, value, rcond=None)
    coefficients = dict(zip(terms, solution))
    return {term: float(coefficients[term]) for term in terms if sum(term) <= 3}


def fit_mixed(x, y, current, params, xw=0.1, yw=0.6):
    """Mixed and single second- and third-order terms that make the law's Taylor terms the grid's.

    x and y are the gate-source and drain-source voltages less their bias (vgs0, vds0), with
    the source and cascode gate at their own. The law's terms are taken on the same grid, so
    both carry the same bias from the polynomial's truncation.
    """
    measured = polynomial_terms(x, y, current)
    law = drain_current(params, params["vgs0"] + np.asarray(x), params["vds0"] + np.asarray(y))
    model = polynomial_terms(x, y, law)
    id0 = float(drain_current(params, params["vgs0"], params["vds0"]))

    # The correction rides on the law, so its first-order terms feed the third-order
    # ones. The bounds on x and y add higher orders that the grid's polynomial folds
    # back a little, so the terms are corrected again on the model as it stands.
    slope = {(1, 0): model[(1, 0)] / id0, (0, 1): model[(0, 1)] / id0}
    q = {term: 0.0 for term in MIXED}
    fitted = model
    for _ in range(ITERATIONS):
        step = {}
        for i, j in MIXED:
            target = measured[(i, j)] - fitted[(i, j)]
            if i + j == 3:
                target -= sum(slope[(a, b)] * step.get((i - a, j - b), 0.0) for a, b in slope)
            step[(i, j)] = target
            q[(i, j)] += target
        found = dict({f"q{i}{j}": value for (i, j), value in q.items()}, id0=id0, xw=xw, yw=yw)
        fitted = polynomial_terms(x, y, drain_current(dict(params, **found), params["vgs0"] + np.asarray(x),
                                                      params["vds0"] + np.asarray(y)))
    return found, measured


def drain_jacobian(params, vgs0, vds0, step=1e-5):
    """dI/dVgs and dI/dVds of the model's drain current at its bias."""
    gm = (drain_current(params, vgs0 + step, vds0) - drain_current(params, vgs0 - step, vds0)) / (2 * step)
    gd = (drain_current(params, vgs0, vds0 + step) - drain_current(params, vgs0, vds0 - step)) / (2 * step)
    return float(gm), float(gd)


def drain_admittance(params, vgs0, vds0, vcs0, step=1e-5):
    """Small-signal part of the drain current at the bias, as (row, column) of the core's ports.

    The gate, drain, cascode gate and source each move the current; the source does so
    through all three differences and the body effect.
    """
    def current(gate=0.0, source=0.0, drain=0.0, cascode=0.0):
        return float(drain_current(params, vgs0 + gate - source, vds0 + drain - source, vcs0 + cascode - source,
                                   source))

    slopes = {}
    for port, name in (("g", "gate"), ("s", "source"), ("o", "drain"), ("c", "cascode")):
        slopes[port] = (current(**{name: step}) - current(**{name: -step})) / (2 * step)
    drain = {}
    for port, slope in slopes.items():
        drain[("o", port)] = slope
        drain[("s", port)] = -slope
    return drain


def core_residual(matrix, gm, gd=None):
    """The core's admittance matrix less the small-signal part of the model's drain current.

    gm is either the transconductance (with gd the output conductance) or a whole
    drain admittance from drain_admittance.
    """
    if isinstance(gm, dict):
        drain = gm
    else:
        drain = {("o", "g"): gm, ("o", "s"): -gm - gd, ("o", "o"): gd,
                 ("s", "g"): -gm, ("s", "s"): gm + gd, ("s", "o"): -gd}
    return {key: value - drain.get(key, 0.0) for key, value in matrix.items()}
