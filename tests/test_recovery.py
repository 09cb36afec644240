import math
import re

import numpy as np
import pytest

from syltune.recovery import RecoveryError, cycle_amplitudes, period_mean, recovery_time, rise_time, stimulus

FREQ = 315e6
VDD = 1.8
RISE = 0.3e-6


def record(shape, stop=1.2e-6, points_per_cycle=64):
    """A tone whose amplitude follows shape(t - RISE) after RXEN rises at RISE."""
    time = np.arange(0, stop, 1 / (FREQ * points_per_cycle))
    after = np.clip(time - RISE, 0, None)
    amplitude = np.where(time < RISE, 1e-4, shape(after))
    out = 1.8 + amplitude * np.sin(2 * math.pi * FREQ * time)
    rxen = np.clip((time - RISE) / 2e-9 + 0.5, 0, 1) * VDD
    return time, out, rxen


def test_rise_time_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    rxen = np.array([0.0, 0.0, 1.8, 1.8])
    assert rise_time(time, rxen, VDD) == pytest.approx(1.5)


def test_rise_time_refuses_a_record_that_never_blanks():
    with pytest.raises(RecoveryError, match="already high"):
        rise_time(np.array([0.0, 1.0]), np.array([1.8, 1.8]), VDD)


def test_rise_time_refuses_a_record_that_never_rises():
    with pytest.raises(RecoveryError, match="never rises"):
        rise_time(np.array([0.0, 1.0]), np.array([0.0, 0.1]), VDD)


def test_cycle_amplitudes_of_a_known_sine():
    time = np.arange(0, 100 / FREQ, 1 / (FREQ * 64))
    centres, amplitudes = cycle_amplitudes(time, 0.25 * np.sin(2 * math.pi * FREQ * time), FREQ, 0, 99.5 / FREQ)
    assert len(centres) == 99
    assert amplitudes == pytest.approx(0.25, rel=2e-3)


def test_recovery_of_a_rising_gain():
    # 1 - 0.5 exp(-x/tau) reaches -1 dB at x = tau ln(0.5/(1 - 10^(-1/20))), 1.523 tau
    tau = 50e-9
    time, out, rxen = record(lambda x: 1 - 0.5 * np.exp(-x / tau))
    seconds, settled = recovery_time(time, out, rxen, VDD, FREQ)
    assert settled == pytest.approx(1.0, rel=1e-3)
    assert seconds == pytest.approx(1.523 * tau, abs=1.5 / FREQ)


def test_recovery_of_an_overshooting_gain():
    # 1 + 0.5 exp(-x/tau) falls to +1 dB at x = tau ln(0.5/(10^(1/20) - 1)), 1.410 tau
    tau = 80e-9
    time, out, rxen = record(lambda x: 1 + 0.5 * np.exp(-x / tau))
    seconds, _ = recovery_time(time, out, rxen, VDD, FREQ)
    assert seconds == pytest.approx(1.410 * tau, abs=1.5 / FREQ)


def test_recovery_at_once():
    time, out, rxen = record(lambda x: np.ones_like(x))
    seconds, _ = recovery_time(time, out, rxen, VDD, FREQ)
    assert seconds == pytest.approx(0, abs=1.5 / FREQ)


def test_recovery_refuses_a_record_cut_short():
    time, out, rxen = record(lambda x: 1 - 0.5 * np.exp(-x / 300e-9), stop=1.0e-6)
    with pytest.raises(RecoveryError, match="not settled|too short"):
        recovery_time(time, out, rxen, VDD, FREQ)


def test_recovery_refuses_a_garbled_record():
    time, out, rxen = record(lambda x: np.ones_like(x))
    out[5000] = np.nan
    with pytest.raises(RecoveryError, match="not a number"):
        recovery_time(time, out, rxen, VDD, FREQ)


def test_recovery_refuses_a_missing_tone():
    time, out, rxen = record(lambda x: np.zeros_like(x))
    with pytest.raises(RecoveryError, match="flat period"):
        recovery_time(time, out, rxen, VDD, FREQ)


# Stimulus

def test_stimulus_known_run():
    run = stimulus(FREQ)
    print(run.source)
    assert re.search(r"(?m)^VBURST burst_emf 0 dc 0 sin\(0 6\.32455\de-01 3\.150000e\+08\)$", run.source)
    assert re.search(r"(?m)^VTONE tone_emf 0 dc 0 sin\(0 2\.000000e-03 3\.150000e\+08\)$", run.source)

    # 94 whole periods fit in 0.3 us at 315 MHz
    assert run.burst_end == pytest.approx(94 / FREQ, rel=1e-12)
    assert f"time < {94 / FREQ:.6e}" in run.source
    assert run.rise == pytest.approx(94 / FREQ + 20e-9, rel=1e-12)
    assert run.board == f"rxen_rise={94 / FREQ + 20e-9:.6e}"
    assert run.stop == pytest.approx(run.rise + 1e-6, rel=1e-12)
    assert run.step == pytest.approx(1 / (64 * FREQ), rel=1e-12)


def test_stimulus_levels_follow_their_arguments():
    quiet = stimulus(FREQ, burst_dbm=-6.0206, tone_dbm=-30.0, delay=0.0)
    assert "sin(0 3.162278e-01 " in quiet.source and "sin(0 2.000000e-02 " in quiet.source
    assert quiet.rise == quiet.burst_end


@pytest.mark.parametrize("arguments, message", [
    ({"freq": 0.0}, "must be positive"),
    ({"freq": math.nan}, "not a number"),
    ({"freq": "315e6"}, "not a number"),
    ({"freq": FREQ, "burst": 1e-9}, "no whole period"),
    ({"freq": FREQ, "delay": -1e-9}, "not negative"),
    ({"freq": FREQ, "record": 0.0}, "must be positive"),
])
def test_stimulus_refuses(arguments, message):
    with pytest.raises(RecoveryError, match=message):
        stimulus(**arguments)
# Mean over whole periods

def supply(offset, ripple, slope=0.0, stop=0.4e-6, points_per_cycle=64):
    """A supply reading with a ripple at the tone's frequency and its second harmonic, and a slow slope."""
    time = np.arange(0, stop, 1 / (FREQ * points_per_cycle))
    phase = 2 * math.pi * FREQ * time
    return time, offset + slope * time + ripple * (np.sin(phase) + 0.5 * np.cos(2 * phase))


def test_period_mean_cancels_the_ripple():
    # 0.1 us to 0.3 us is not a whole number of periods; the last partial one is left out
    time, power = supply(0.25e-3, 2e-3)
    mean, change = period_mean(time, power, FREQ, 0.1e-6, 0.3e-6)
    print(f"mean {mean * 1e3:.6f} mW, halves {100 * change:+.5f}% apart")
    assert mean == pytest.approx(0.25e-3, rel=1e-4)
    assert abs(change) < 1e-4


def test_period_mean_reports_a_moving_reading():
    # a ramp of 0.5 mW/us over 63 periods: the halves hold 31 each, their centres 32 periods (101.6 ns) apart
    time, power = supply(0.25e-3, 1e-3, slope=0.5e3)
    mean, change = period_mean(time, power, FREQ, 0.1e-6, 0.3e-6)
    assert mean == pytest.approx(0.35e-3, rel=1e-4)
    assert change == pytest.approx(0.5e3 * 32 / FREQ / 0.35e-3, rel=1e-3)
    assert change == pytest.approx(0.1451, abs=1e-4)

    # the same ramp falling reads the other sign
    _, back = period_mean(time, 2 * 0.35e-3 - power, FREQ, 0.1e-6, 0.3e-6)
    assert back == pytest.approx(-0.1451, abs=1e-4)


@pytest.mark.parametrize("garble, message", [
    ("nan", "not a number"),
    ("outside", "outside the record"),
    ("short", "2 needed"),
    ("sparse", "8 points a period"),
    ("empty", "is empty"),
    ("zero", "mean is zero"),
    ("lengths", "at least two times"),
])
def test_period_mean_refuses_a_garbled_record(garble, message):
    time, power = supply(0.25e-3, 2e-3)
    start, stop = 0.1e-6, 0.3e-6
    if garble == "nan":
        power[3000] = np.nan
    elif garble == "outside":
        stop = 0.5e-6
    elif garble == "short":
        stop = start + 1.5 / FREQ
    elif garble == "sparse":
        time, power = supply(0.25e-3, 2e-3, points_per_cycle=4)
    elif garble == "empty":
        start, stop = stop, start
    elif garble == "zero":
        power = power - 0.25e-3
    elif garble == "lengths":
        power = power[:-1]
    with pytest.raises(RecoveryError, match=message):
        period_mean(time, power, FREQ, start, stop)
