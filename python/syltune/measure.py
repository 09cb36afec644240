# Syltune figures

import math
from collections.abc import Mapping
from typing import NamedTuple

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
Z0 = 50.0
SAMPLES_PER_CYCLE = 32
MIN_CYCLES = 5


class MeasurementError(ValueError):
    pass


class StabilitySummary(NamedTuple):
    k_min: float
    k_min_freq: float
    delta_max: float
    delta_max_freq: float


class StabilityWorst(NamedTuple):
    k_min_code: int
    k_min: float
    k_min_freq: float
    delta_max_code: int
    delta_max: float
    delta_max_freq: float


class TwoTone(NamedTuple):
    tone1: float
    tone2: float
    im3_lower: float
    im3_upper: float


def _values(name, value, complex_ok=False):
    if value is None:
        raise MeasurementError(f"{name} is missing")
    if not complex_ok and np.iscomplexobj(value):
        raise MeasurementError(f"{name} is complex, pass its magnitude")
    try:
        array = np.asarray(value, dtype=complex if complex_ok else float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric ({error})") from None
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds non-finite values")
    return array


def _positive(name, value):
    array = _values(name, value)
    if np.any(array <= 0):
        raise MeasurementError(f"{name} must be positive, got {np.min(array):g}")
    return array


def _scalar(name, value):
    array = _values(name, value)
    if array.ndim != 0:
        raise MeasurementError(f"{name} must be a single number")
    return float(array)


def _same_shape(*named):
    shapes = {np.shape(array) for _, array in named}
    if len(shapes) > 1:
        listing = ", ".join(f"{name} {np.shape(array)}" for name, array in named)
        raise MeasurementError(f"lengths differ: {listing}")


def _result(array):
    if np.ndim(array) != 0:
        return array
    return complex(array) if np.iscomplexobj(array) else float(array)


def _trace(name, value, minimum=2):
    array = _values(name, value)
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise MeasurementError(f"{name} has {array.size} points, at least {minimum} are needed")
    return array


# Noise

def noise_figure_db(onoise, gain, rs=50.0, t0=290.0):
    """Noise figure from output noise density with a noiseless source resistor."""
    onoise = _values("onoise", onoise)
    gain = _positive("gain", gain)
    _same_shape(("onoise", onoise), ("gain", gain))
    if np.any(onoise < 0):
        raise MeasurementError("onoise must not be negative")
    rs = _scalar("rs", rs)
    t0 = _scalar("t0", t0)
    if rs <= 0 or t0 <= 0:
        raise MeasurementError(f"rs and t0 must be positive, got {rs:g} and {t0:g}")

    factor = 1.0 + onoise**2 / (4.0 * BOLTZMANN * t0 * rs * gain**2)
    return _result(10.0 * np.log10(factor))


# Reflection

def reflection_from_divider(v_in, v_emf=1.0):
    """Reflection at a port fed by an EMF behind a 50 ohm source resistor."""
    v_in = _values("v_in", v_in, complex_ok=True)
    v_emf = _values("v_emf", v_emf, complex_ok=True)
    if v_emf.ndim != 0:
        _same_shape(("v_in", v_in), ("v_emf", v_emf))
    if np.any(v_emf == 0):
        raise MeasurementError("v_emf is zero")
    return _result(2.0 * v_in / v_emf - 1.0)


def reflection_from_impedance(z, z0=Z0):
    z = _values("z", z, complex_ok=True)
    z0 = _scalar("z0", z0)
    if z0 <= 0:
        raise MeasurementError(f"z0 must be positive, got {z0:g}")
    if np.any(z == -z0):
        raise MeasurementError(f"z equals -z0 ({-z0:g} ohm), so the reflection is unbounded")
    return _result((z - z0) / (z + z0))


def s11_db(gamma):
    magnitude = np.abs(_values("gamma", gamma, complex_ok=True))
    if np.any(magnitude == 0):
        raise MeasurementError("reflection is exactly zero, so S11 in dB is unbounded")
    return _result(20.0 * np.log10(magnitude))


# Stability

def _sparams(s):
    s = _values("s", s, complex_ok=True)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasurementError(f"s must have shape (N, 2, 2), got {s.shape}")
    transfer = np.abs(s[:, 0, 1] * s[:, 1, 0])
    if np.any(transfer == 0):
        index = int(np.argmax(transfer == 0))
        raise MeasurementError(f"S12*S21 is zero at point {index}, so K is undefined")
    return s


def _network(freq, s):
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=Z0)


def rollett_k(s):
    """Rollett stability factor of an (N, 2, 2) S-parameter array."""
    s = _sparams(s)

    # Number the points in hertz because K does not depend on frequency
    network = _network(np.arange(1.0, len(s) + 1.0), s)
    return network.stability


def stability_summary(freq, s, fmin, fmax):
    """Least K and largest |Delta| over fmin..fmax, each with its frequency; both edges must be points."""
    freq = _trace("freq", freq, minimum=1)
    s = _sparams(s)
    if len(freq) != len(s):
        raise MeasurementError(f"lengths differ: freq {len(freq)}, s {len(s)}")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasurementError("freq must be positive and strictly increasing")
    fmin = _scalar("fmin", fmin)
    fmax = _scalar("fmax", fmax)
    if not fmin < fmax:
        raise MeasurementError(f"band {fmin:g} to {fmax:g} Hz is empty")

    # Allow for the nine digits that wrdata writes
    slack = 1e-7
    if fmin < freq[0] * (1 - slack) or fmax > freq[-1] * (1 + slack):
        raise MeasurementError(
            f"band {fmin:g} to {fmax:g} Hz is not covered by the record "
            f"({freq[0]:g} to {freq[-1]:g} Hz)"
        )
    inside = (freq >= fmin * (1 - slack)) & (freq <= fmax * (1 + slack))
    if np.count_nonzero(inside) == 0:
        raise MeasurementError(f"no points between {fmin:g} and {fmax:g} Hz")

    # Refuse a grid that misses an edge, so no figure stops short of the band
    band_freq = freq[inside]
    for place, name, edge, point in (("first", "lower", fmin, band_freq[0]), ("last", "upper", fmax, band_freq[-1])):
        if abs(point - edge) > slack * edge:
            raise MeasurementError(
                f"{place} point in the band is {point:.9g} Hz, not the {name} edge {edge:g} Hz, "
                f"so the band cannot be judged to its edge"
            )

    network = _network(band_freq, s[inside])
    k = network.stability
    band = network.s
    delta = np.abs(band[:, 0, 0] * band[:, 1, 1] - band[:, 0, 1] * band[:, 1, 0])
    least = int(np.argmin(k))
    largest = int(np.argmax(delta))
    return StabilitySummary(
        float(k[least]), float(band_freq[least]), float(delta[largest]), float(band_freq[largest])
    )


def _code(code):
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)):
        raise MeasurementError(f"code {code!r} is not an integer")
    return int(code)


def _summary_figure(code, summary, name):
    try:
        value = getattr(summary, name)
    except AttributeError:
        raise MeasurementError(f"code {code}: summary has no {name}") from None
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"code {code}: {name} = {value!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"code {code}: {name} is {value}, not a finite number")
    return value


def stability_worst(summaries):
    """Codes of least K and of largest |Delta| from code -> StabilitySummary; a tie goes to the lower code."""
    if summaries is None:
        raise MeasurementError("stability summaries are missing")
    if not isinstance(summaries, Mapping):
        raise MeasurementError("summaries must map each code to its StabilitySummary")
    if not summaries:
        raise MeasurementError("no codes to compare")

    # Check every code before any is picked
    rows = []
    for code, summary in summaries.items():
        code = _code(code)
        figures = [_summary_figure(code, summary, name) for name in StabilitySummary._fields]
        k_min, k_min_freq, delta_max, delta_max_freq = figures
        if k_min_freq <= 0 or delta_max_freq <= 0:
            raise MeasurementError(f"code {code}: frequencies must be positive")
        if delta_max < 0:
            raise MeasurementError(f"code {code}: delta_max is negative ({delta_max:g})")
        rows.append((code, StabilitySummary(*figures)))

    # Sort on the code so that ties do not depend on the order given
    rows.sort(key=lambda row: row[0])
    k_code, k_summary = min(rows, key=lambda row: row[1].k_min)
    delta_code, delta_summary = max(rows, key=lambda row: row[1].delta_max)
    return StabilityWorst(
        k_code, k_summary.k_min, k_summary.k_min_freq,
        delta_code, delta_summary.delta_max, delta_summary.delta_max_freq,
    )


def sparams_from_vectors(data):
    """Stack the S_i_j vectors of an ngspice .sp record into (N, 2, 2)."""
    if not isinstance(data, Mapping):
        raise MeasurementError("data must map vector names to arrays")
    names = [["S_1_1", "S_1_2"], ["S_2_1", "S_2_2"]]
    missing = [name for row in names for name in row if name not in data]
    if missing:
        raise MeasurementError(f"S-parameter vectors missing: {', '.join(missing)}")

    vectors = {}
    for name in (name for row in names for name in row):
        vector = _values(name, data[name], complex_ok=True)
        if vector.ndim != 1:
            raise MeasurementError(f"{name} must be one-dimensional")
        if not np.iscomplexobj(data[name]):
            raise MeasurementError(f"{name} is real, but an .sp run writes it as complex")
        vectors[name] = vector
    _same_shape(*vectors.items())

    s = np.empty((len(vectors["S_1_1"]), 2, 2), dtype=complex)
    for row, pair in enumerate(names):
        for column, name in enumerate(pair):
            s[:, row, column] = vectors[name]
    return s


# Gain peak

def gain_peak(freq, gain_db):
    """Peak of a parabola through the highest sample and its neighbours on log frequency."""
    freq = _trace("freq", freq, minimum=3)
    gain_db = _trace("gain_db", gain_db, minimum=3)
    _same_shape(("freq", freq), ("gain_db", gain_db))
    if freq[0] <= 0:
        raise MeasurementError(f"freq must be positive, got {freq[0]:g}")
    steps = np.diff(freq)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasurementError(
            f"freq is not strictly increasing at point {index} "
            f"({freq[index - 1]:g} then {freq[index]:g})"
        )

    tops = np.flatnonzero(gain_db == np.max(gain_db))
    for end in (0, len(freq) - 1):
        if end in tops:
            raise MeasurementError(
                f"highest gain ({gain_db[end]:.3f} dB) is at the end of the window "
                f"({freq[end]:g}), so the peak is not inside"
            )
    if len(tops) > 2 or tops[-1] - tops[0] > 1:
        raise MeasurementError(
            f"highest gain is reached at {len(tops)} samples from {freq[tops[0]]:g} "
            f"to {freq[tops[-1]]:g}, so the peak cannot be placed"
        )

    # Fit around the highest sample to keep the solve well conditioned
    top = int(tops[0])
    x = np.log(freq[top - 1 : top + 2]) - math.log(freq[top])
    y = gain_db[top - 1 : top + 2]
    curvature, slope, level = np.linalg.solve(np.vander(x, 3), y)

    offset = -slope / (2.0 * curvature)
    peak_gain = level - slope**2 / (4.0 * curvature)
    return float(freq[top] * math.exp(offset)), float(peak_gain)


# Supply readings

def window_average(time, value, start, stop):
    """Time average of a transient record over start to stop; with start equal to stop, the value there."""
    time = _trace("time", time)
    value = _trace("value", value)
    _same_shape(("time", time), ("value", value))
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    if not (time[0] <= start <= stop <= time[-1]):
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    if stop == start:
        return float(np.interp(start, time, value))
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start))


# Tones

def _resample(t, v, grid):
    # Use cubic Hermite segments with three-point slopes. Straight lines
    # between samples would cut a tone at 40 samples a cycle by 0.2 %, and
    # the beat between record and grid would leak into the IM3 products.
    steps = np.diff(t)
    secants = np.diff(v) / steps
    slopes = np.empty_like(v)
    slopes[0], slopes[-1] = secants[0], secants[-1]
    slopes[1:-1] = (steps[:-1] * secants[1:] + steps[1:] * secants[:-1]) / (
        steps[:-1] + steps[1:]
    )

    index = np.clip(np.searchsorted(t, grid, side="right") - 1, 0, len(t) - 2)
    step = steps[index]
    s = (grid - t[index]) / step
    return (
        (2 * s**3 - 3 * s**2 + 1) * v[index]
        + (s**3 - 2 * s**2 + s) * step * slopes[index]
        + (3 * s**2 - 2 * s**3) * v[index + 1]
        + (s**3 - s**2) * step * slopes[index + 1]
    )


def _fit_tones(t, v, freqs, start, stop, resolution=None):
    t = _trace("t", t)
    v = _trace("v", v)
    _same_shape(("t", t), ("v", v))
    if np.any(np.diff(t) < 0):
        raise MeasurementError("t is not non-decreasing")
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if not start < stop:
        raise MeasurementError(f"window {start:g} to {stop:g} s is empty")
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasurementError(
            f"window {start:g} to {stop:g} s lies outside the record ({t[0]:g} to {t[-1]:g} s)"
        )
    freqs = np.asarray(freqs, dtype=float)
    if np.any(freqs <= 0):
        raise MeasurementError(f"tone frequencies must be positive, got {np.min(freqs):g}")
    span = stop - start
    cycles = span * np.min(freqs)
    if cycles < MIN_CYCLES:
        raise MeasurementError(
            f"window holds {cycles:.2f} cycles of {np.min(freqs):g} Hz, at least {MIN_CYCLES} needed"
        )
    if resolution is not None and span * resolution < 1.0:
        raise MeasurementError(
            f"window of {span:g} s is shorter than one period of the {resolution:g} Hz tone spacing"
        )

    # Resample on a uniform grid no coarser than the record
    inside = np.count_nonzero((t >= start) & (t <= stop))
    points = max(math.ceil(SAMPLES_PER_CYCLE * span * np.max(freqs)), inside)
    grid = start + span * np.arange(points) / points
    times, first = np.unique(t, return_index=True)
    samples = _resample(times, v[first], grid)

    # Fit offset and quadrature pairs
    phase = 2.0 * np.pi * np.outer(grid - start, freqs)
    basis = np.column_stack([np.ones(points), np.cos(phase), np.sin(phase)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, samples, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("tones cannot be told apart in this window")
    count = len(freqs)
    return np.hypot(coefficients[1 : 1 + count], coefficients[1 + count :])


def tone_amplitude(t, v, freq, start, stop):
    """Peak amplitude of the component at freq between start and stop."""
    freq = _scalar("freq", freq)
    return float(_fit_tones(t, v, [freq], start, stop)[0])


def two_tone(t, v, f1, f2, start, stop):
    """Amplitudes at f1, f2, 2f1-f2 and 2f2-f1, fitted together."""
    f1 = _scalar("f1", f1)
    f2 = _scalar("f2", f2)
    if not 0 < f1 < f2:
        raise MeasurementError(f"tones must satisfy 0 < f1 < f2, got {f1:g} and {f2:g}")
    if 2 * f1 - f2 <= 0:
        raise MeasurementError(f"2f1-f2 is not positive for {f1:g} and {f2:g} Hz")
    freqs = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
    amplitudes = _fit_tones(t, v, freqs, start, stop, resolution=f2 - f1)
    return TwoTone(*(float(amplitude) for amplitude in amplitudes))


def available_power_dbm(emf_peak, rs=50.0):
    emf_peak = _positive("emf_peak", emf_peak)
    rs = _scalar("rs", rs)
    if rs <= 0:
        raise MeasurementError(f"rs must be positive, got {rs:g}")
    return _result(10.0 * np.log10(emf_peak**2 / (8.0 * rs) / 1e-3))


def emf_peak_for_dbm(available_dbm, rs=50.0):
    """EMF amplitude behind rs that makes the given available power."""
    available_dbm = _scalar("available_dbm", available_dbm)
    rs = _scalar("rs", rs)
    if rs <= 0:
        raise MeasurementError(f"rs must be positive, got {rs:g}")
    return float(np.sqrt(8.0 * rs * 1e-3 * 10.0 ** (available_dbm / 10.0)))


def iip3_dbm(p_in_dbm, fund, im3):
    """Input intercept, the lower of the two sides when both are given."""
    p_in_dbm = _scalar("p_in_dbm", p_in_dbm)
    fund = np.atleast_1d(_positive("fund", fund))
    im3 = np.atleast_1d(_positive("im3", im3))
    if fund.ndim != 1 or fund.size > 2:
        raise MeasurementError("fund must be one amplitude or one per side")
    _same_shape(("fund", fund), ("im3", im3))
    if np.any(im3 >= fund):
        raise MeasurementError(
            "IM3 is not below the fundamental, so the input is past the intercept"
        )
    sides = p_in_dbm + 10.0 * np.log10(fund / im3)
    return float(np.min(sides))


# Worst case

def worst(values, kind):
    """Worst of a set of figures: 'min' or 'max'."""
    if kind not in ("min", "max"):
        raise MeasurementError(f"kind must be 'min' or 'max', got {kind!r}")
    if isinstance(values, Mapping):
        values = list(values.values())
    elif values is not None and not isinstance(values, np.ndarray):
        try:
            values = list(values)
        except TypeError:
            raise MeasurementError("values must be a collection of figures") from None
    array = _values("values", values)
    return float(np.min(array) if kind == "min" else np.max(array))
