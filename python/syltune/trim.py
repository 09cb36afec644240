# Syltune production trim

import argparse
import math
import os
import sys
from collections.abc import Mapping
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq, least_squares

CODES = range(16)
WINDOW_MHZ = (250.0, 380.0)
MIN_CODES = 3
HEADER = ("code", "freq_mhz", "gain_db")

# Peak placement
PEAK_REGION_DB = 3.0
MIN_REGION_POINTS = 8
PEAK_SIGMA_LIMIT_MHZ = 0.5

# The line check allows the tuning's own departure from a straight 1/f^2 line
# (up to 0.9 MHz at the locked corners) plus three standard deviations of each
# peak under the stated tester noise. The noise is a stated figure, not taken
# from the sweep's residuals, because a garbled sweep would then widen its own
# tolerance and pass.
FIT_TOLERANCE_MHZ = 1.0
TESTER_NOISE_DB = 0.05
LINE_SIGMAS = 3.0


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class TuningLine:
    """1/f^2 of the gain peak (f in MHz) as a straight line in code."""

    intercept: float
    slope: float

    def peak_mhz(self, code):
        value = self.intercept + self.slope * code
        if value <= 0:
            raise TrimError(f"fitted line gives no real peak at code {code}")
        return 1.0 / math.sqrt(value)


@dataclass(frozen=True)
class PeakFit:
    """A code's gain peak from a fit of one loaded tank over the top of its sweep."""

    peak_mhz: float
    sigma_mhz: float
    region_mhz: tuple
    points: int
    q: float
    residual_db: float


@dataclass(frozen=True)
class TrimResult:
    code: int
    predicted_peak_mhz: float
    line: TuningLine
    measured_peaks_mhz: dict
    predicted_peaks_mhz: tuple
    reach_mhz: tuple
    peak_sigmas_mhz: dict = field(default_factory=dict)
    line_tolerances_mhz: dict = field(default_factory=dict)


def _quiet(_message):
    pass


# Sweep input

def read_sweep(path):
    """Read a long-format sweep CSV into code -> (freq_mhz, gain_db)."""
    path = os.fspath(path)
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise TrimError(f"{path}: sweep file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"{path}: sweep cannot be read ({error})") from None

    # Skip comments and blank lines
    numbered = [
        (number, line)
        for number, line in enumerate(lines, 1)
        if line.strip() and not line.lstrip().startswith("#")
    ]
    if not numbered:
        raise TrimError(f"{path}: sweep is empty")

    header_number, header = numbered[0]
    fields = tuple(field.strip() for field in header.split(","))
    if fields != HEADER:
        raise TrimError(
            f"{path}: line {header_number} header is {header.strip()!r}, "
            f"expected {','.join(HEADER)!r}"
        )
    if len(numbered) == 1:
        raise TrimError(f"{path}: sweep has a header but no rows")

    # Collect rows by code
    sweep = {}
    current = None
    for number, line in numbered[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(HEADER):
            raise TrimError(f"{path}: line {number} has {len(fields)} fields, expected 3")
        try:
            code = int(fields[0])
        except ValueError:
            raise TrimError(f"{path}: line {number} code {fields[0]!r} is not an integer") from None
        try:
            freq, gain = float(fields[1]), float(fields[2])
        except ValueError:
            raise TrimError(f"{path}: line {number} does not parse: {line.strip()!r}") from None

        # Refuse a code whose rows return after another code
        if code != current and code in sweep:
            raise TrimError(f"{path}: line {number} gives code {code} a second time")
        current = code
        sweep.setdefault(code, ([], []))
        sweep[code][0].append(freq)
        sweep[code][1].append(gain)

    return {code: (np.array(freqs), np.array(gains)) for code, (freqs, gains) in sweep.items()}


def _check_points(code, points, window):
    try:
        freq, gain = points
    except (TypeError, ValueError):
        raise TrimError(f"code {code}: expected a (freq_mhz, gain_db) pair") from None
    try:
        freq = np.asarray(freq, dtype=float)
        gain = np.asarray(gain, dtype=float)
    except (TypeError, ValueError):
        raise TrimError(f"code {code}: sweep values are not numeric") from None
    if freq.ndim != 1 or gain.ndim != 1 or len(freq) != len(gain):
        raise TrimError(
            f"code {code}: {np.size(freq)} frequencies but {np.size(gain)} gains"
        )
    if len(freq) < 3:
        raise TrimError(f"code {code}: {len(freq)} points, at least 3 are needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise TrimError(f"code {code}: sweep holds non-finite values")

    low, high = window
    outside = (freq < low) | (freq > high)
    if outside.any():
        raise TrimError(
            f"code {code}: {freq[outside][0]:g} MHz lies outside the "
            f"{low:g} to {high:g} MHz window"
        )

    # Sort by frequency
    order = np.argsort(freq, kind="stable")
    freq, gain = freq[order], gain[order]
    repeated = np.diff(freq) == 0
    if repeated.any():
        raise TrimError(f"code {code}: {freq[1:][repeated][0]:g} MHz is given twice")
    return freq, gain


def load_sweep(sweep, window=WINDOW_MHZ):
    """Check a sweep (CSV path or mapping) and return it sorted by code."""
    if isinstance(sweep, (str, os.PathLike)):
        sweep = read_sweep(sweep)
    if not isinstance(sweep, Mapping):
        raise TrimError("sweep must be a CSV path or a mapping code -> (freq_mhz, gain_db)")

    # Check codes before their points
    codes = []
    for code in sweep:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
            raise TrimError(f"code {code!r} is not an integer")
        if int(code) not in CODES:
            raise TrimError(f"code {code} is outside 0 to 15")
        if int(code) in codes:
            raise TrimError(f"code {code} is given twice")
        codes.append(int(code))

    checked = {
        code: _check_points(code, points, window) for code, points in zip(codes, sweep.values())
    }

    # Check code set
    codes = sorted(checked)
    if len(codes) < MIN_CODES:
        listing = ", ".join(str(code) for code in codes) or "none"
        raise TrimError(
            f"sweep has {len(codes)} codes ({listing}), at least {MIN_CODES} are needed"
        )
    for end in (CODES[0], CODES[-1]):
        if end not in checked:
            raise TrimError(f"sweep has no code {end}, and codes 0 and 15 must both be measured")
    return {code: checked[code] for code in codes}


# Peak placement

def tank_db(params, freq, reference):
    """One loaded tank's gain with a tilt and a curvature in log frequency."""
    centre, q, level, tilt, curvature = params
    detuning = freq / centre - centre / freq
    offset = np.log(freq / reference)
    return level - 10 * np.log10(1 + q**2 * detuning**2) + tilt * offset + curvature * offset**2


def _slope(params, offset, reference):
    """Derivative of tank_db against log frequency."""
    centre, q, _, tilt, curvature = params
    freq = reference * np.exp(offset)
    detuning = freq / centre - centre / freq
    sum_ = freq / centre + centre / freq
    return -20 / math.log(10) * q**2 * detuning * sum_ / (1 + q**2 * detuning**2) + tilt + 2 * curvature * offset


def _fitted_peak(params, reference, low, high, near=None):
    """Log-frequency offset of the fitted curve's maximum between low and high."""
    if near is None:
        grid = np.linspace(low, high, 2001)
        values = tank_db(params, reference * np.exp(grid), reference)
        index = int(np.argmax(values))
        if index in (0, len(grid) - 1):
            return None
        bracket = grid[index - 1], grid[index + 1]
    else:
        bracket = near - 0.01, near + 0.01
    slope = lambda offset: _slope(params, offset, reference)
    if not slope(bracket[0]) > 0 > slope(bracket[1]):
        return None
    return brentq(slope, *bracket, xtol=1e-12)


def place_peak(freq, gain, noise_db=TESTER_NOISE_DB):
    """Fit one tank over the top PEAK_REGION_DB of a sorted sweep; the peak and its spread under noise_db."""
    top = int(np.argmax(gain))
    if top in (0, len(freq) - 1):
        raise TrimError(
            f"highest gain is at the window's edge ({freq[top]:g} MHz), "
            f"so the peak lies outside the sweep"
        )

    # Take the samples around the top
    inside = gain >= gain[top] - PEAK_REGION_DB
    first = top
    while first > 0 and inside[first - 1]:
        first -= 1
    last = top
    while last < len(freq) - 1 and inside[last + 1]:
        last += 1
    region_freq, region_gain = freq[first:last + 1], gain[first:last + 1]
    if len(region_freq) < MIN_REGION_POINTS:
        raise TrimError(
            f"{len(region_freq)} samples lie within {PEAK_REGION_DB:g} dB of the highest gain, "
            f"at least {MIN_REGION_POINTS} are needed"
        )

    # Start from the width of the region
    reference = float(freq[top])
    ends = [(gain[top] - region_gain[end], region_freq[end]) for end in (0, -1)]
    drop, end_freq = max(ends)
    detuning = abs(end_freq / reference - reference / end_freq)
    q_start = math.sqrt(max(10 ** (drop / 10) - 1, 1e-3)) / max(detuning, 1e-3)

    # Fit the tank
    residual = lambda params: tank_db(params, region_freq, reference) - region_gain
    start = (reference, q_start, float(gain[top]), 0.0, 0.0)
    try:
        fit = least_squares(residual, start, method="lm")
    except (ValueError, np.linalg.LinAlgError) as error:
        raise TrimError(f"tank fit failed ({error})") from None
    params = fit.x
    if not fit.success or not np.all(np.isfinite(params)) or params[0] <= 0:
        raise TrimError(f"tank fit did not converge ({fit.message})")

    # Find the fitted maximum inside the region
    low, high = math.log(region_freq[0] / reference), math.log(region_freq[-1] / reference)
    offset = _fitted_peak(params, reference, low, high)
    if offset is None:
        raise TrimError(
            f"fitted tank has no maximum inside {region_freq[0]:g} to {region_freq[-1]:g} MHz"
        )
    peak = reference * math.exp(offset)

    # Spread the stated noise through the fit
    gradient = np.zeros(len(params))
    for index, value in enumerate(params):
        step = 1e-6 * max(1.0, abs(value))
        moved = params.copy()
        moved[index] += step
        moved_offset = _fitted_peak(moved, reference, low, high, near=offset)
        if moved_offset is None:
            raise TrimError("fitted peak is not stable against its parameters")
        gradient[index] = (moved_offset - offset) / step
    try:
        covariance = np.linalg.inv(fit.jac.T @ fit.jac)
    except np.linalg.LinAlgError:
        raise TrimError("tank fit is degenerate over the peak region") from None
    variance = float(gradient @ covariance @ gradient)
    if not variance >= 0:
        raise TrimError("tank fit is degenerate over the peak region")
    sigma = noise_db * peak * math.sqrt(variance)
    if sigma > PEAK_SIGMA_LIMIT_MHZ:
        raise TrimError(
            f"peak region places the peak to {sigma:.2f} MHz RMS at {noise_db:g} dB of tester noise, "
            f"more than {PEAK_SIGMA_LIMIT_MHZ:g} MHz"
        )

    return PeakFit(
        peak_mhz=float(peak),
        sigma_mhz=float(sigma),
        region_mhz=(float(region_freq[0]), float(region_freq[-1])),
        points=len(region_freq),
        q=float(abs(params[1])),
        residual_db=float(np.sqrt(np.mean(fit.fun**2))),
    )


# Procedure

def peak_fits(sweep):
    """Tank fit of every code, refusing peaks at the window's edge."""
    fits = {}
    for code, (freq, gain) in sweep.items():
        try:
            fits[code] = place_peak(freq, gain)
        except TrimError as error:
            raise TrimError(f"code {code}: {error}") from None
    return fits


def line_tolerance(sigma_mhz):
    return FIT_TOLERANCE_MHZ + LINE_SIGMAS * sigma_mhz


def fit_line(peaks, sigmas=None):
    """Least-squares line of 1/f^2 against code, with every peak checked against it.

    sigmas gives each peak's spread under the stated tester noise; without it only
    FIT_TOLERANCE_MHZ is allowed.
    """
    peaks = dict(sorted(peaks.items()))
    sigmas = {} if sigmas is None else sigmas
    codes = np.array(list(peaks), dtype=float)
    freqs = np.array(list(peaks.values()))

    # Require falling peaks
    items = list(peaks.items())
    for (previous, previous_peak), (code, peak) in zip(items, items[1:]):
        if peak >= previous_peak:
            raise TrimError(
                f"peak of code {code} ({peak:.2f} MHz) does not fall below that of "
                f"code {previous} ({previous_peak:.2f} MHz)"
            )

    basis = np.column_stack([np.ones_like(codes), codes])
    (intercept, slope), *_ = np.linalg.lstsq(basis, 1.0 / freqs**2, rcond=None)
    line = TuningLine(float(intercept), float(slope))

    # Check distance from the line, worst share of its tolerance first
    deviations = {code: peak - line.peak_mhz(code) for code, peak in peaks.items()}
    tolerances = {code: line_tolerance(sigmas.get(code, 0.0)) for code in peaks}
    code = max(deviations, key=lambda key: abs(deviations[key]) / tolerances[key])
    if abs(deviations[code]) > tolerances[code]:
        raise TrimError(
            f"peak of code {code} ({peaks[code]:.2f} MHz) lies {abs(deviations[code]):.2f} MHz "
            f"from the fitted line ({line.peak_mhz(code):.2f} MHz), "
            f"more than {tolerances[code]:.2f} MHz ({FIT_TOLERANCE_MHZ:g} MHz and "
            f"{LINE_SIGMAS:g} sigma at {TESTER_NOISE_DB:g} dB of tester noise)"
        )
    return line, deviations


def _check_target(target_mhz):
    try:
        target = float(target_mhz)
    except (TypeError, ValueError):
        raise TrimError(f"target {target_mhz!r} is not a number") from None
    if not math.isfinite(target):
        raise TrimError(f"target {target} is not finite")
    return target


def _check_window(window):
    low, high = (float(edge) for edge in window)
    if not low < high:
        raise TrimError(f"window {low:g} to {high:g} MHz is empty")
    return low, high


def interpolated_peaks(peaks):
    """Every code's peak, with 1/f^2 interpolated in code between the nearest measured codes.

    The measured codes keep their own peaks. The straight line through all of them bends away from the
    two tanks' real curve by up to about 0.9 MHz, which at the ends of the band would move the pick
    between neighbouring codes, so the line serves only to check the sweep.
    """
    measured = sorted(peaks)
    inverse = [1.0 / peaks[code] ** 2 for code in measured]
    return tuple(1.0 / math.sqrt(float(np.interp(code, measured, inverse))) for code in CODES)


def _tuning(sweep, window, log):
    """Peaks, line and reach of a sweep; everything of the procedure that does not depend on the target."""
    sweep = load_sweep(sweep, window)
    log(f"sweep holds codes {', '.join(str(code) for code in sweep)}")

    # Find peaks
    fits = peak_fits(sweep)
    for code, fit in fits.items():
        log(f"code {code:2d} measured peak {fit.peak_mhz:8.3f} MHz, {fit.sigma_mhz:.3f} MHz RMS "
            f"at {TESTER_NOISE_DB:g} dB, Q {fit.q:.2f} over {fit.region_mhz[0]:g} to {fit.region_mhz[1]:g} MHz")
    peaks = {code: fit.peak_mhz for code, fit in fits.items()}
    sigmas = {code: fit.sigma_mhz for code, fit in fits.items()}

    # Fit and predict
    line, deviations = fit_line(peaks, sigmas)
    worst = max(deviations, key=lambda key: abs(deviations[key]))
    log(
        f"fitted 1/f^2 line {line.intercept:.6e} + {line.slope:.6e} per code (1/MHz^2), "
        f"largest deviation {abs(deviations[worst]):.3f} MHz at code {worst}"
    )
    predicted = interpolated_peaks(peaks)
    bottom = predicted[-1] - (predicted[-2] - predicted[-1]) / 2.0
    top = predicted[0] + (predicted[0] - predicted[1]) / 2.0
    log(f"codes reach {bottom:.3f} to {top:.3f} MHz")
    return peaks, sigmas, line, predicted, (bottom, top)


def _pick(tuning, target, log):
    peaks, sigmas, line, predicted, (bottom, top) = tuning

    # Check reach
    if target < bottom:
        raise TrimError(
            f"target {target:g} MHz is {bottom - target:.2f} MHz below the reach of the codes "
            f"({bottom:.2f} to {top:.2f} MHz)"
        )
    if target > top:
        raise TrimError(
            f"target {target:g} MHz is {target - top:.2f} MHz above the reach of the codes "
            f"({bottom:.2f} to {top:.2f} MHz)"
        )

    # Pick nearest, lower code on a tie
    distances = np.abs(np.array(predicted) - target)
    code = int(np.flatnonzero(distances <= distances.min() + 1e-9)[0])
    log(f"target {target:g} MHz, nearest predicted peak at code {code}")

    return TrimResult(
        code=code,
        predicted_peak_mhz=predicted[code],
        line=line,
        measured_peaks_mhz=dict(peaks),
        predicted_peaks_mhz=predicted,
        reach_mhz=(bottom, top),
        peak_sigmas_mhz=dict(sigmas),
        line_tolerances_mhz={code: line_tolerance(sigma) for code, sigma in sigmas.items()},
    )


def pick_code(sweep, target_mhz, window=WINDOW_MHZ, log=_quiet):
    """Pick the code whose predicted gain peak is nearest target_mhz."""
    target = _check_target(target_mhz)
    tuning = _tuning(sweep, _check_window(window), log)
    return _pick(tuning, target, log)


def pick_codes(sweep, targets_mhz, window=WINDOW_MHZ, log=_quiet):
    """The procedure for several targets on one sweep: target -> TrimResult, or the TrimError that refused it."""
    targets = [_check_target(target) for target in targets_mhz]
    try:
        tuning = _tuning(sweep, _check_window(window), log)
    except TrimError as error:
        return {target: error for target in targets}
    outcomes = {}
    for target in targets:
        try:
            outcomes[target] = _pick(tuning, target, log)
        except TrimError as error:
            outcomes[target] = error
    return outcomes


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="syltune-trim",
        description="Pick the trim code for a sensor frequency from a tester's gain sweep.",
    )
    parser.add_argument("sweep", help="CSV with the header code,freq_mhz,gain_db")
    parser.add_argument("--target", type=float, required=True, help="sensor frequency in MHz")
    arguments = parser.parse_args(argv)

    try:
        result = pick_code(arguments.sweep, arguments.target, log=print)
    except TrimError as error:
        print(f"syltune-trim: refused: {error}", file=sys.stderr)
        return 1

    print(f"code = {result.code}")
    print(f"predicted_peak_mhz = {result.predicted_peak_mhz:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
