"""Recovery from blank"""

import math
from dataclasses import dataclass

import numpy as np

from syltune.measure import MeasurementError, emf_peak_for_dbm


class RecoveryError(ValueError):
    pass


# the settled gain is the mean over the record's last 0.2 us, which must itself be flat
SETTLED_WINDOW_S = 0.2e-6
SETTLED_SPREAD_DB = 0.2
MIN_CYCLES = 8


def _checked(time, wave, name):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise RecoveryError(f"{name}: expected one value at each of at least two times")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise RecoveryError(f"{name}: the record holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise RecoveryError(f"{name}: time does not rise")
    return time, wave


def rise_time(time, rxen, vdd):
    """First time that RXEN crosses half the supply upward, interpolated."""
    time, rxen = _checked(time, rxen, "RXEN")
    if not vdd > 0:
        raise RecoveryError(f"supply {vdd!r} is not a voltage")
    above = rxen >= vdd / 2
    if above[0]:
        raise RecoveryError("RXEN is already high at the record's start, so blank never held")
    if not above.any():
        raise RecoveryError("RXEN never rises")
    index = int(np.argmax(above))
    before, after = rxen[index - 1], rxen[index]
    share = (vdd / 2 - before) / (after - before)
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def cycle_amplitudes(time, wave, freq, start, stop):
    """Half the peak-to-peak of each whole period of the tone from start to stop, at each period's centre."""
    time, wave = _checked(time, wave, "output")
    if not freq > 0:
        raise RecoveryError(f"frequency {freq!r} is not a frequency")
    period = 1.0 / freq
    count = int(math.floor((stop - start) / period + 1e-9))
    centres, amplitudes = [], []
    for cycle in range(count):
        begin = start + cycle * period
        inside = (time >= begin) & (time < begin + period)
        if np.count_nonzero(inside) < 8:
            raise RecoveryError(f"fewer than 8 points in the period from {begin * 1e6:.4f} us")
        centres.append(begin + period / 2)
        amplitudes.append((wave[inside].max() - wave[inside].min()) / 2)
    return np.array(centres), np.array(amplitudes)


def recovery_time(time, out, rxen, vdd, freq, limit_db=1.0):
    """Time from RXEN's rise until the tone's gain stays within limit_db of its settled value.

    Returns (seconds, settled amplitude). The settled amplitude is the mean over the last
    SETTLED_WINDOW_S, and the record must reach past the last period outside the limit by that
    window, so that a record cut short is never read as recovered.
    """
    rise = rise_time(time, rxen, vdd)
    stop = float(np.asarray(time, dtype=float)[-1])
    centres, amplitudes = cycle_amplitudes(time, out, freq, rise, stop)
    window = centres >= stop - SETTLED_WINDOW_S
    if np.count_nonzero(window) < MIN_CYCLES:
        raise RecoveryError(f"fewer than {MIN_CYCLES} periods of the tone in the settled window")
    if np.any(amplitudes <= 0):
        raise RecoveryError("the output holds a flat period, so no gain can be read")
    settled = float(amplitudes[window].mean())
    spread = 20 * math.log10(amplitudes[window].max() / amplitudes[window].min())
    if spread > SETTLED_SPREAD_DB:
        raise RecoveryError(f"the gain moves by {spread:.3f} dB over the settled window "
                            f"({SETTLED_SPREAD_DB:g} dB allowed), so the record is not settled")
    error = np.abs(20 * np.log10(amplitudes / settled))
    outside = centres[error > limit_db]
    if outside.size == 0:
        return 0.0, settled
    last = float(outside.max()) + 0.5 / freq
    if last >= stop - SETTLED_WINDOW_S:
        raise RecoveryError("the gain is still outside the limit at the settled window, so the record is too short")
    return last - rise, settled


# Stimulus

BURST_DBM = 0.0
TONE_DBM = -50.0
BURST_S = 0.3e-6
RXEN_DELAY_S = 20e-9
RECORD_S = 1.0e-6
POINTS_PER_CYCLE = 64


@dataclass(frozen=True)
class Stimulus:
    source: str
    board: str
    burst_end: float
    rise: float
    stop: float
    step: float


def stimulus(freq, burst_dbm=BURST_DBM, tone_dbm=TONE_DBM, burst=BURST_S, delay=RXEN_DELAY_S, record=RECORD_S):
    """EMF and receive enable of a recovery run on the board.

    The burst, at burst_dbm available from the 50 ohm source, runs in blank from time 0 and
    ends on the last whole period within burst seconds, so the EMF does not step. RXEN rises
    delay seconds later (the board's rxen_rise), a tone at tone_dbm runs throughout at the same
    frequency, and the run stops record seconds after the rise. source holds the deck lines
    that drive node emf, board the words for the board's instance.
    """
    values = {"frequency": freq, "burst length": burst, "delay": delay, "record length": record,
              "burst level": burst_dbm, "tone level": tone_dbm}
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RecoveryError(f"{name} {value!r} is not a number")
    if freq <= 0 or burst <= 0 or delay < 0 or record <= 0:
        raise RecoveryError("frequency, burst and record must be positive and the delay not negative")
    periods = math.floor(burst * freq + 1e-9)
    if periods < 1:
        raise RecoveryError(f"a burst of {burst:g} s holds no whole period at {freq:g} Hz")
    try:
        burst_peak, tone_peak = emf_peak_for_dbm(burst_dbm), emf_peak_for_dbm(tone_dbm)
    except MeasurementError as error:
        raise RecoveryError(str(error)) from None

    # burst gated off at its end, tone throughout
    end = periods / freq
    source = (f"VBURST burst_emf 0 dc 0 sin(0 {burst_peak:.6e} {freq:.6e})\n"
              f"VTONE tone_emf 0 dc 0 sin(0 {tone_peak:.6e} {freq:.6e})\n"
              f"BEMF emf 0 v = v(burst_emf)*(time < {end:.6e} ? 1 : 0) + v(tone_emf)")
    rise = end + delay
    return Stimulus(source=source, board=f"rxen_rise={rise:.6e}", burst_end=end, rise=rise, stop=rise + record,
                    step=1.0 / (POINTS_PER_CYCLE * freq))
def _mean(time, wave, start, stop):
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, wave)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start))


def period_mean(time, wave, freq, start, stop):
    """Mean of a record over the whole periods of a tone that fit from start to stop.

    Returns (mean, change), where change is the mean of the later half of the periods less that of the
    earlier half, as a share of the whole mean, so that a reading still on the move shows.
    """
    time, wave = _checked(time, wave, "supply")
    if not freq > 0:
        raise RecoveryError(f"frequency {freq!r} is not a frequency")
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise RecoveryError(f"window {start!r} to {stop!r} s is empty")
    if start < time[0] or stop > time[-1]:
        raise RecoveryError(f"window {start:g} to {stop:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    period = 1.0 / freq
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 2:
        raise RecoveryError(f"the window holds {count} whole periods, at least 2 needed")
    if np.count_nonzero((time >= start) & (time <= start + count * period)) < 8 * count:
        raise RecoveryError("fewer than 8 points a period in the window")
    half = count // 2
    whole = _mean(time, wave, start, start + count * period)
    earlier = _mean(time, wave, start, start + half * period)
    later = _mean(time, wave, start + (count - half) * period, start + count * period)
    if abs(whole) <= 1e-9 * float(np.max(np.abs(wave))):
        raise RecoveryError("the mean is zero, so its change cannot be told")
    return whole, (later - earlier) / abs(whole)
