# Trim under tester noise

import math

import numpy as np
import pytest

from syltune import tester, trim
from syltune.trim import TrimError, TuningLine, pick_code, pick_codes, place_peak

# Tuning line of the tester's window, tester grid
LINE = TuningLine(1 / 356.0**2, (1 / 268.0**2 - 1 / 356.0**2) / 15)
FREQ = np.arange(250.0, 380.01, 0.5)
ORDERS = ["ascending", "descending"]
SEED = 285315
DRAWS = 200


def tank_db(freq, centre, q=3.2, peak=28.0, tilt=-4.0):
    return peak - 10 * np.log10(1 + q**2 * (freq / centre - centre / freq) ** 2) + tilt * np.log(freq / centre)


def two_tank_db(freq, centre):
    """Input and drain tanks a little apart, as the amplifier's gain."""
    return (30.0 - 10 * np.log10(1 + 2.2**2 * (freq / (1.04 * centre) - 1.04 * centre / freq) ** 2)
            - 10 * np.log10(1 + 4.5**2 * (freq / centre - centre / freq) ** 2))


def make_sweep(shape=tank_db, order="ascending", codes=(0, 5, 10, 15), **changes):
    peaks = {code: LINE.peak_mhz(code) for code in codes}
    peaks.update({int(name[4:]): value for name, value in changes.items()})
    return {code: (FREQ, shape(FREQ, peaks[code])) for code in sorted(peaks, reverse=order == "descending")}


def true_peak(shape, centre):
    fine = np.arange(centre - 20, centre + 20, 1e-4)
    return fine[np.argmax(shape(fine, centre))]


# Known answers

def test_tank_peak_is_placed_exactly():
    centre = 315.0
    fit = place_peak(FREQ, tank_db(FREQ, centre))
    print(fit)
    assert fit.peak_mhz == pytest.approx(true_peak(tank_db, centre), abs=0.002)
    assert fit.q == pytest.approx(3.2, rel=1e-3)
    assert fit.residual_db < 1e-6


@pytest.mark.parametrize("centre", [270.0, 315.0, 352.0])
def test_two_tank_bias_is_small(centre):
    fit = place_peak(FREQ, two_tank_db(FREQ, centre))
    bias = fit.peak_mhz - true_peak(two_tank_db, centre)
    print(f"{centre} MHz: bias {bias:+.3f} MHz, residual {fit.residual_db:.4f} dB")
    assert abs(bias) < 0.1


def test_peak_spread_follows_the_noise():
    """Placed-peak RMS over seeded draws against the fit's own prediction and a fixed answer."""
    clean = tank_db(FREQ, 315.0)
    centre = true_peak(tank_db, 315.0)
    predicted = place_peak(FREQ, clean).sigma_mhz
    generator = np.random.default_rng(SEED)
    for noise_db in (0.05, 0.1):
        placed = np.array([place_peak(FREQ, clean + generator.normal(0, noise_db, clean.shape)).peak_mhz
                           for _ in range(DRAWS)])
        rms = math.sqrt(np.mean((placed - centre) ** 2))
        expected = predicted * noise_db / trim.TESTER_NOISE_DB
        print(f"{noise_db} dB: RMS {rms:.4f} MHz, predicted {expected:.4f} MHz, mean error {placed.mean() - centre:+.4f}")
        assert 0.8 * expected < rms < 1.25 * expected
        assert abs(placed.mean() - centre) < 0.3 * expected
    assert predicted == pytest.approx(0.113, rel=0.1)


@pytest.mark.parametrize("order", ORDERS)
def test_noisy_picks_are_known(order):
    # Peaks on LINE exactly, targets at least 1.8 MHz from a midpoint between codes
    sweep = make_sweep(lambda freq, centre: tank_db(freq, centre, tilt=0.0), order=order)
    expected = {285.0: 11, 320.0: 5, 345.0: 1}
    study = tester.noise_study(sweep, tuple(expected), draws=DRAWS, seed=SEED)
    print(f"refused {study.refused()}, codes {[study.codes(target) for target in study.picks]}")
    assert study.draws == DRAWS
    assert study.refused() == 0 and study.refused_pct() == 0.0
    for target, code in expected.items():
        assert pick_code(sweep, target).code == code
        assert study.codes(target) == [code]
        assert study.moved(target, code) == 0
        assert study.moved(target, code - 2, by=1) == DRAWS


def test_noise_draws_are_seeded():
    sweep = make_sweep()
    first = [draw[5][1] for draw in tester.noisy_sweeps(sweep, 0.05, draws=3, seed=SEED)]
    again = [draw[5][1] for draw in tester.noisy_sweeps(make_sweep(order="descending"), 0.05, draws=3, seed=SEED)]
    for one, two in zip(first, again):
        np.testing.assert_array_equal(one, two)
    spread = np.std(first[0] - sweep[5][1])
    assert 0.04 < spread < 0.06


def test_tolerance_comes_from_the_stated_noise():
    sweep = make_sweep()
    clean = pick_code(sweep, 315.0).line_tolerances_mhz
    noisy = next(tester.noisy_sweeps(sweep, 0.1, draws=1, seed=SEED))
    tolerances = pick_code(noisy, 315.0).line_tolerances_mhz
    print(clean, tolerances)
    for code in clean:
        assert tolerances[code] == pytest.approx(clean[code], rel=0.1)
        assert clean[code] > trim.FIT_TOLERANCE_MHZ


# Garbled sweeps

@pytest.mark.parametrize("order", ORDERS)
def test_garbled_sweep_fails(order):
    """Twenty times the stated noise must not widen the line check."""
    sweep = make_sweep(order=order)
    study = tester.noise_study(sweep, (315.0,), noise_db=1.0, draws=50, seed=SEED)
    print(f"refused {study.refused()} of 50: {sorted(study.reasons)[:3]}")
    assert study.refused() == 50
    assert study.refused_pct() == 100.0


@pytest.mark.parametrize("order", ORDERS)
def test_shifted_code_fails_under_noise(order):
    sweep = make_sweep(order=order, code10=LINE.peak_mhz(10) + 3.0)
    outcomes = [pick_codes(noisy, (315.0,))[315.0]
                for noisy in tester.noisy_sweeps(sweep, 0.05, draws=20, seed=SEED)]
    assert all(isinstance(outcome, TrimError) and "code 10" in str(outcome) for outcome in outcomes)


def test_too_few_points_fail():
    coarse = np.arange(250.0, 380.1, 10.0)
    sweep = {code: (coarse, tank_db(coarse, LINE.peak_mhz(code), q=8)) for code in (0, 5, 10, 15)}
    with pytest.raises(TrimError, match="samples lie within 3 dB"):
        pick_code(sweep, 315.0)


@pytest.mark.parametrize("order", ORDERS)
def test_sweep_refusal_reaches_every_target(order):
    outcomes = pick_codes(make_sweep(order=order, code15=245.0), (285.0, 315.0))
    assert all(isinstance(outcome, TrimError) and "window's edge" in str(outcome) for outcome in outcomes.values())
    outcomes = pick_codes(make_sweep(order=order), (250.0, 315.0))
    assert isinstance(outcomes[250.0], TrimError) and outcomes[315.0].code == 5


# Worst over picks

@pytest.mark.parametrize("sense, code, value", [("max", 7, 2.5), ("min", 3, -1.0)])
def test_worst_in_both_orders(sense, code, value):
    values = {3: -1.0, 5: 0.5, 7: 2.5}
    assert tester.worst(values, sense) == (code, value)
    assert tester.worst(dict(reversed(values.items())), sense) == (code, value)


def test_worst_line_deviation_named_in_both_orders():
    peaks = {code: LINE.peak_mhz(code) for code in (0, 5, 10, 15)}
    peaks[5] += 2.0
    peaks[10] -= 4.0
    for order in (sorted(peaks), sorted(peaks, reverse=True)):
        with pytest.raises(TrimError, match="peak of code 10"):
            trim.fit_line({code: peaks[code] for code in order}, {code: 0.1 for code in order})


@pytest.mark.parametrize("values, fault", [({}, "no picks"), ({1: math.nan}, "no finite"), ({1: None}, "no finite")])
def test_worst_refuses(values, fault):
    with pytest.raises(ValueError, match=fault):
        tester.worst(values, "max")


def test_worst_refuses_a_sense():
    with pytest.raises(ValueError, match="sense"):
        tester.worst({1: 1.0}, "mean")
