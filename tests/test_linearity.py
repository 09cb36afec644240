# Compression tests

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from syltune import linearity, measure
from syltune.linearity import LinearityError as RecordError

# Cubic amplifier y = A1 x + A3 x^3 on the EMF, with its IIP3 at -7 dBm
A1 = 30.0
IIP3_DBM = -7.0
A3 = -4.0 / 3.0 * A1 / measure.emf_peak_for_dbm(IIP3_DBM) ** 2
P1DB_DBM = IIP3_DBM + 10 * math.log10(1 - 10 ** (-1 / 20))
SAMPLES_PER_CYCLE = 64


def cubic(x, a3=A3):
    return A1 * x + a3 * x**3


def cubic_gain_db(level_dbm, a3=A3):
    emf = measure.emf_peak_for_dbm(level_dbm)
    return 20 * math.log10(abs(A1 + 0.75 * a3 * emf**2))


# 1 dB point

def test_cubic_one_db_point_on_a_ladder():
    levels = np.arange(-30.0, 0.5, 0.5)
    gains = [cubic_gain_db(level) for level in levels]
    point = linearity.one_db_point(levels, gains, cubic_gain_db(-60.0))
    print(f"1 dB point {point:.3f} dBm, closed form {P1DB_DBM:.3f} dBm")
    assert point == pytest.approx(P1DB_DBM, abs=0.05)
    assert P1DB_DBM == pytest.approx(IIP3_DBM - 9.64, abs=0.01)


def test_cubic_one_db_point_by_search():
    calls = []

    def gain_at(levels):
        calls.append(list(levels))
        return [cubic_gain_db(level) for level in levels]

    point, reference = linearity.compression_search(gain_at)
    referred = brentq(lambda level: cubic_gain_db(linearity.REFERENCE_DBM) - 1 - cubic_gain_db(level), -30, -12)
    print(f"search: {point:.3f} dBm after {sum(map(len, calls))} levels, {referred:.3f} dBm against -40 dBm")
    assert point == pytest.approx(referred, abs=0.01)
    assert point == pytest.approx(P1DB_DBM, abs=0.05)
    assert reference == pytest.approx(cubic_gain_db(linearity.REFERENCE_DBM))
    assert len(calls) == 2
    assert min(calls[1]) > P1DB_DBM - 2 and max(calls[1]) < P1DB_DBM + 2

    # twice the cubic term moves the point down 3 dB
    stronger, _ = linearity.compression_search(lambda levels: [cubic_gain_db(level, 2 * A3) for level in levels])
    assert stronger == pytest.approx(P1DB_DBM - 10 * math.log10(2), abs=0.05)


def test_one_db_point_refuses_what_it_cannot_place():
    gains = [30.0, 29.8, 29.5]
    with pytest.raises(RecordError, match="never 1 dB"):
        linearity.one_db_point([-30, -20, -10], gains, 30.0)
    with pytest.raises(RecordError, match="already 1 dB down"):
        linearity.one_db_point([-30, -20, -10], gains, 31.0)
    with pytest.raises(RecordError, match="given twice"):
        linearity.one_db_point([-30, -20, -20], gains, 30.0)
    with pytest.raises(RecordError, match="at least two pairs"):
        linearity.one_db_point([-30, -20], gains, 30.0)
    with pytest.raises(RecordError, match="linear range"):
        linearity.compression_search(lambda levels: [cubic_gain_db(level, 1e4 * A3) for level in levels])


def synthetic_record(function, tones_hz, emf, stop=6e-6):
    step = 1.0 / (SAMPLES_PER_CYCLE * (2 * max(tones_hz) - min(tones_hz)))
    time = np.arange(0.0, stop + step / 2, step)
    source = sum(emf * np.cos(2 * np.pi * tone * time) for tone in tones_hz)
    return time, source, function(source)


def test_single_tone_gain_of_a_cubic():
    emf = measure.emf_peak_for_dbm(-15.0)
    time, source, out = synthetic_record(cubic, [315e6], emf, stop=4e-6)
    gain = linearity.single_tone_gain(time, source, out, 315e6, 2e-6, 4e-6, "cubic")
    print(f"gain at -15 dBm {gain:.4f} dB, closed form {cubic_gain_db(-15.0):.4f} dB")
    assert gain == pytest.approx(cubic_gain_db(-15.0), abs=1e-3)


def test_single_tone_gain_refuses_a_drifting_output():
    emf = measure.emf_peak_for_dbm(-30.0)
    time, source, out = synthetic_record(cubic, [315e6], emf, stop=4e-6)
    with pytest.raises(RecordError, match="not settled"):
        linearity.single_tone_gain(time, source, out * (1 + 2e4 * time), 315e6, 2e-6, 4e-6, "drift")
