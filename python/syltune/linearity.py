# Compression against input level

import math

import numpy as np

from syltune import measure

# compression ladder and its refinement, in available dBm
REFERENCE_DBM = -40.0
LADDER_DBM = tuple(np.arange(-30.0, -11.5, 2.0))
REFINE_STEPS = 4
LINEAR_DB = 0.1
SETTLED_PCT_PER_US = 0.2


class LinearityError(ValueError):
    pass


def one_db_point(levels_dbm, gains_db, reference_db):
    """Available input power where the gain first falls 1 dB under the reference, interpolated between levels."""
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.shape != gains.shape or levels.ndim != 1 or levels.size < 2:
        raise LinearityError(f"{levels.size} levels and {gains.size} gains, at least two pairs needed")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains)) and math.isfinite(reference_db)):
        raise LinearityError("levels or gains hold non-finite values")
    order = np.argsort(levels)
    levels, drops = levels[order], reference_db - gains[order]
    if np.any(np.diff(levels) <= 0):
        raise LinearityError("a level is given twice")
    if drops[0] >= 1.0:
        raise LinearityError(f"the gain is already 1 dB down at the lowest level ({levels[0]:g} dBm)")
    crossed = np.flatnonzero(drops >= 1.0)
    if crossed.size == 0:
        raise LinearityError(f"the gain falls {drops.max():.3f} dB at most up to {levels[-1]:g} dBm, never 1 dB")
    above = int(crossed[0])
    below = above - 1
    fraction = (1.0 - drops[below]) / (drops[above] - drops[below])
    return float(levels[below] + fraction * (levels[above] - levels[below]))


def compression_search(gain_at, reference_dbm=REFERENCE_DBM, ladder_dbm=LADDER_DBM, refine_steps=REFINE_STEPS):
    """Input 1 dB point: a ladder of levels, then a finer one inside the step where the gain crosses 1 dB.

    gain_at takes a list of levels (dBm) and returns their gains (dB); it is called twice.
    """
    levels = [reference_dbm, *ladder_dbm]
    gains = list(gain_at(levels))
    if len(gains) != len(levels):
        raise LinearityError(f"{len(gains)} gains for {len(levels)} levels")
    reference = gains[0]
    if abs(gains[1] - reference) > LINEAR_DB:
        raise LinearityError(f"gain at {levels[1]:g} dBm differs from {reference_dbm:g} dBm by "
                             f"{gains[1] - reference:.3f} dB, so the ladder does not start in the linear range")
    coarse = one_db_point(levels[1:], gains[1:], reference)
    above = next(index for index, level in enumerate(levels) if index > 0 and level > coarse)
    low, high = levels[above - 1], levels[above]
    inner = list(np.linspace(low, high, refine_steps + 1)[1:-1])
    inner_gains = list(gain_at(inner))
    if len(inner_gains) != len(inner):
        raise LinearityError(f"{len(inner_gains)} gains for {len(inner)} levels")
    point = one_db_point([low, *inner, high], [gains[above - 1], *inner_gains, gains[above]], reference)
    return point, reference


def settled(tones, earlier, span_us, label):
    drift = 100.0 * abs(tones - earlier) / tones / span_us
    if drift > SETTLED_PCT_PER_US:
        raise LinearityError(f"{label}: output not settled, {drift:.4f}% change per us, {SETTLED_PCT_PER_US}% allowed")
    return drift


def single_tone_gain(time, emf, out, freq, start, stop, label):
    """Gain (dB) of the fundamental from EMF to output in start..stop, after a settling check on the span before."""
    earlier = measure.tone_amplitude(time, out, freq, max(2 * start - stop, time[0]), start)
    tone = measure.tone_amplitude(time, out, freq, start, stop)
    settled(tone, earlier, 1e6 * (stop - start), label)
    source = measure.tone_amplitude(time, emf, freq, start, stop)
    return 20.0 * math.log10(tone / source)
