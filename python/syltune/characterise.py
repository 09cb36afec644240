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

def drain_current(params, vgs, vds):
    """The model's drain current, as in its Verilog-A."""
    vgs, vds = np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float)
    nvt = params["nvt"]
    argument = np.minimum((vgs - params["vth"]) / (2 * nvt), 80.0)
    overdrive = 2 * nvt * np.log1p(np.exp(argument))
    positive = 0.5 * (vds + np.sqrt(vds * vds + 1e-4))
    knee = np.tanh((positive / params["vknee"]) ** params["sharp"]) ** (1 / params["sharp"])
    knee0 = np.tanh((params["vds0"] / params["vknee"]) ** params["sharp"]) ** (1 / params["sharp"])
    law = params["beta"] * overdrive**2 / (1 + params["theta"] * overdrive)
    limited = law / (1 + (law / params["imax"]) ** params["kmax"]) ** (1 / params["kmax"])
    return limited * knee / knee0


def fit_square_law(vgs, current):
    """beta, vth, nvt, theta, imax and kmax of the limited square law against a sweep of the gate."""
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
        return {"beta": math.exp(x[0]), "vth": float(x[1]), "nvt": math.exp(x[2]), "theta": float(x[3]),
                "imax": math.exp(x[4]), "kmax": float(x[5])}

    def law(x):
        return drain_current(dict(unpack(x), vknee=1.0, sharp=1.0, vds0=100.0), vgs, 100.0)

    start = [math.log(0.05), float(vgs[np.argmax(current > floor)]), math.log(0.04), 0.5,
             math.log(2 * np.max(current)), 2.0]
    result = least_squares(lambda x: (law(x) - current) / (current + floor), start,
                           bounds=([-20, -1, math.log(0.005), 0, math.log(1e-6), 0.5],
                                   [5, 2, math.log(0.5), 20, 0, 10]))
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


def drain_jacobian(params, vgs0, vds0, step=1e-5):
    """dI/dVgs and dI/dVds of the model's drain current at its bias."""
    gm = (drain_current(params, vgs0 + step, vds0) - drain_current(params, vgs0 - step, vds0)) / (2 * step)
    gd = (drain_current(params, vgs0, vds0 + step) - drain_current(params, vgs0, vds0 - step)) / (2 * step)
    return float(gm), float(gd)


def core_residual(matrix, gm, gd):
    """The core's admittance matrix less the small-signal part of the model's drain current."""
    drain = {("o", "g"): gm, ("o", "s"): -gm - gd, ("o", "o"): gd,
             ("s", "g"): -gm, ("s", "s"): gm + gd, ("s", "o"): -gd}
    return {key: value - drain.get(key, 0.0) for key, value in matrix.items()}
