# Syltune production trim

import argparse
import math
import os
import sys
from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np

from syltune.measure import MeasurementError, gain_peak

CODES = range(16)
WINDOW_MHZ = (250.0, 380.0)
FIT_TOLERANCE_MHZ = 1.0
MIN_CODES = 3
HEADER = ("code", "freq_mhz", "gain_db")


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
class TrimResult:
    code: int
    predicted_peak_mhz: float
    line: TuningLine
    measured_peaks_mhz: dict
    predicted_peaks_mhz: tuple
    reach_mhz: tuple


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


# Procedure

def measured_peaks(sweep):
    """Gain-peak frequency of every code, refusing peaks at the window's edge."""
    peaks = {}
    for code, (freq, gain) in sweep.items():
        top = int(np.argmax(gain))
        if top in (0, len(freq) - 1):
            raise TrimError(
                f"code {code}: highest gain is at the window's edge ({freq[top]:g} MHz), "
                f"so the peak lies outside the sweep"
            )
        try:
            peaks[code], _ = gain_peak(freq, gain)
        except MeasurementError as error:
            raise TrimError(f"code {code}: {error}") from None
    return peaks


def fit_line(peaks):
    """Least-squares line of 1/f^2 against code, with every peak checked against it."""
    peaks = dict(sorted(peaks.items()))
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

    # Check distance from the line
    deviations = {code: peak - line.peak_mhz(code) for code, peak in peaks.items()}
    code = max(deviations, key=lambda key: abs(deviations[key]))
    if abs(deviations[code]) > FIT_TOLERANCE_MHZ:
        raise TrimError(
            f"peak of code {code} ({peaks[code]:.2f} MHz) lies {abs(deviations[code]):.2f} MHz "
            f"from the fitted line ({line.peak_mhz(code):.2f} MHz), "
            f"more than {FIT_TOLERANCE_MHZ:g} MHz"
        )
    return line, deviations


def pick_code(sweep, target_mhz, window=WINDOW_MHZ, log=_quiet):
    """Pick the code whose predicted gain peak is nearest target_mhz."""
    try:
        target = float(target_mhz)
    except (TypeError, ValueError):
        raise TrimError(f"target {target_mhz!r} is not a number") from None
    if not math.isfinite(target):
        raise TrimError(f"target {target} is not finite")
    low, high = (float(edge) for edge in window)
    if not low < high:
        raise TrimError(f"window {low:g} to {high:g} MHz is empty")

    # Read and check the sweep
    sweep = load_sweep(sweep, (low, high))
    log(f"sweep holds codes {', '.join(str(code) for code in sweep)}")

    # Find peaks
    peaks = measured_peaks(sweep)
    for code, peak in peaks.items():
        log(f"code {code:2d} measured peak {peak:8.3f} MHz")

    # Fit and predict
    line, deviations = fit_line(peaks)
    worst = max(deviations, key=lambda key: abs(deviations[key]))
    log(
        f"fitted 1/f^2 line {line.intercept:.6e} + {line.slope:.6e} per code (1/MHz^2), "
        f"largest deviation {abs(deviations[worst]):.3f} MHz at code {worst}"
    )
    predicted = tuple(line.peak_mhz(code) for code in CODES)

    # Check reach
    bottom = predicted[-1] - (predicted[-2] - predicted[-1]) / 2.0
    top = predicted[0] + (predicted[0] - predicted[1]) / 2.0
    log(f"codes reach {bottom:.3f} to {top:.3f} MHz")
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
        measured_peaks_mhz=peaks,
        predicted_peaks_mhz=predicted,
        reach_mhz=(bottom, top),
    )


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
