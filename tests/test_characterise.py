# Model parameter extraction tests

import math

import numpy as np
import pytest

from syltune import characterise
from syltune.characterise import CharacterisationError
from syltune.sim import SimulationError, printed
from syltune.spicedata import read_wrdata

BOLTZMANN = 1.380649e-23
LAW = {"beta": 0.35, "vth": 0.72, "nvt": 0.045, "theta": 0.6, "imax": 0.022, "kmax": 1.9,
       "vknee": 0.15, "sharp": 1.5, "vds0": 1.8}


# Admittances from ngspice

def test_shunt_rc_from_ngspice(spice_runs):
    data = read_wrdata(spice_runs["rc_admittance.txt"])
    conductance, capacitance = characterise.admittance_fit(data["frequency"], -data["i(v1)"])
    print(f"shunt: {1 / conductance:.2f} ohm, {capacitance * 1e12:.4f} pF")
    assert conductance == pytest.approx(1e-3, rel=1e-4)
    assert capacitance == pytest.approx(2e-12, rel=1e-4)


def test_series_rc_from_ngspice(spice_runs):
    data = read_wrdata(spice_runs["rc_admittance.txt"])
    index = int(np.argmin(np.abs(data["frequency"] - 315e6)))
    resistance, capacitance = characterise.series_rc(data["frequency"][index], -data["i(v2)"][index])
    print(f"series: {resistance:.3f} ohm, {capacitance * 1e15:.2f} fF")
    assert resistance == pytest.approx(20.0, rel=1e-3)
    assert capacitance == pytest.approx(100e-15, rel=1e-3)


def test_current_sign_is_kept(spice_runs):
    data = read_wrdata(spice_runs["rc_admittance.txt"])

    # The source's own current is the negative of the port current
    conductance, capacitance = characterise.admittance_fit(data["frequency"], data["i(v1)"])
    assert conductance < 0 and capacitance < 0


def test_resistor_noise_from_ngspice(spice_runs):
    data = read_wrdata(spice_runs["rc_admittance_noise.txt"])
    density = float(data["onoise_spectrum"][0]) ** 2
    assert density == pytest.approx(4 * BOLTZMANN * 300.0 / 10e3, rel=1e-3)


def test_admittance_fit_separates_g_and_c():
    freq = np.linspace(235e6, 400e6, 34)
    conductance, capacitance = characterise.admittance_fit(freq, 2e-3 + 2j * np.pi * freq * 0.5e-12)
    assert conductance == pytest.approx(2e-3)
    assert capacitance == pytest.approx(0.5e-12)


@pytest.mark.parametrize("admittance, message", [
    (1e-3 - 1e-3j, "not capacitive"),
    (-1e-6 + 1e-3j, "no positive series resistance"),
    (0.0, "zero"),
])
def test_series_rc_refuses(admittance, message):
    with pytest.raises(CharacterisationError, match=message):
        characterise.series_rc(315e6, admittance)


# Banks

def bank(base, steps):
    return {code: base + sum(((code >> bit) & 1) * step for bit, step in enumerate(steps)) for code in range(16)}


def test_bank_bits_known_steps():
    steps = [1e-4 + 2e-4j, 2e-4 + 4.1e-4j, 4e-4 + 8e-4j, 8.2e-4 + 1.6e-3j]
    base, found, misfit = characterise.bank_bits(bank(1e-5 + 2e-3j, steps))
    assert base == pytest.approx(1e-5 + 2e-3j)
    for step, expected in zip(found, steps):
        assert step == pytest.approx(expected)
    assert misfit < 1e-9


def test_bank_bits_reports_misfit():
    values = bank(2e-3j, [1e-4j, 2e-4j, 4e-4j, 8e-4j])
    values[7] *= 1.05
    _, _, misfit = characterise.bank_bits(values)
    assert 0.01 < misfit < 0.05


def test_bank_bits_keeps_bit_order():
    # A bank whose MSB is the smallest must come back so, not sorted
    _, steps, _ = characterise.bank_bits(bank(1e-3j, [8e-4j, 4e-4j, 2e-4j, 1e-4j]))
    assert [step.imag for step in steps] == pytest.approx([8e-4, 4e-4, 2e-4, 1e-4])


def test_bank_bits_refuses_missing_code():
    values = bank(2e-3j, [1e-4j, 2e-4j, 4e-4j, 8e-4j])
    del values[9]
    with pytest.raises(CharacterisationError, match="codes 0 to 15"):
        characterise.bank_bits(values)


def test_bank_bits_refuses_nan():
    values = bank(2e-3j, [1e-4j, 2e-4j, 4e-4j, 8e-4j])
    values[3] = complex("nan")
    with pytest.raises(CharacterisationError, match="non-finite"):
        characterise.bank_bits(values)


def test_bank_supply_current_needs_absolute_misfit():
    currents = {code: 11e-6 * bin(code).count("1") for code in range(16)}
    with pytest.raises(CharacterisationError, match="zero"):
        characterise.bank_bits(currents)
    base, steps, misfit = characterise.bank_bits(currents, relative=False)
    assert abs(base) < 1e-12 and [step.real for step in steps] == pytest.approx([11e-6] * 4)


# Noise

def test_noise_split_known_parts():
    assert characterise.noise_split(5.0, 6.0, 3.0) == pytest.approx((4.0, 1.0, 2.0))


def test_noise_split_keeps_pins_apart():
    # OUT and SRC swapped swap the two single-pin parts
    assert characterise.noise_split(6.0, 5.0, 3.0) == pytest.approx((4.0, 2.0, 1.0))


@pytest.mark.parametrize("densities, message", [
    ((1.0, 1.0, 10.0), "do not split"),
    ((-1.0, 1.0, 1.0), "negative"),
    ((1.0, float("nan"), 1.0), "non-finite"),
    ((1.0, None, 1.0), "missing"),
])
def test_noise_split_refuses(densities, message):
    with pytest.raises(CharacterisationError, match=message):
        characterise.noise_split(*densities)


# Drain current

def test_square_law_fit_recovers_bias_and_slope():
    vgs = np.arange(0.49, 1.19, 0.005)
    current = characterise.drain_current(dict(LAW, vknee=1.0, sharp=1.0, vds0=100.0), vgs, 100.0)
    law, error = characterise.fit_square_law(vgs, current)
    fitted = dict(law, vknee=1.0, sharp=1.0, vds0=100.0)
    print(f"fit error {100 * error:.3f}%, {law}")
    assert error < 0.01
    bias = 0.79
    assert characterise.drain_current(fitted, bias, 100.0) == pytest.approx(
        characterise.drain_current(dict(LAW, vknee=1.0, sharp=1.0, vds0=100.0), bias, 100.0), rel=0.01)
    gm, _ = characterise.drain_jacobian(fitted, bias, 100.0)
    expected, _ = characterise.drain_jacobian(dict(LAW, vknee=1.0, sharp=1.0, vds0=100.0), bias, 100.0)
    assert gm == pytest.approx(expected, rel=0.02)


def test_square_law_fit_refuses_falling_current():
    vgs = np.arange(0.5, 1.0, 0.01)
    with pytest.raises(CharacterisationError, match="does not rise"):
        characterise.fit_square_law(vgs, 0.01 - 0.005 * vgs)


def test_knee_fit_recovers_knee():
    vds = np.arange(0.0, 2.0, 0.01)
    params = dict(LAW, vth=-10.0, nvt=1.0, theta=0.0, imax=1e9, kmax=1.0)
    current = characterise.drain_current(params, 0.0, vds) + 2e-4 * (vds - 1.8)
    knee, error = characterise.fit_knee(vds, current, 1.8)
    print(f"knee {knee}, error {error:.4f}")
    assert knee["vknee"] == pytest.approx(0.15, rel=0.05)
    assert knee["sharp"] == pytest.approx(1.5, rel=0.1)


def test_knee_fit_refuses_short_sweep():
    vds = np.arange(0.0, 1.0, 0.05)
    with pytest.raises(CharacterisationError, match="does not reach"):
        characterise.fit_knee(vds, vds, 1.8)


def test_core_residual_takes_out_the_drain_current():
    ports = characterise.PORTS
    matrix = {(row, column): 0.0 for row in ports for column in ports}
    matrix.update({("o", "g"): 0.04, ("o", "s"): -0.041, ("o", "o"): 0.001,
                   ("s", "g"): -0.04, ("s", "s"): 0.041, ("s", "o"): -0.001})
    residual = characterise.core_residual(matrix, 0.04, 0.001)
    assert max(abs(value) for value in residual.values()) < 1e-15
    flipped = characterise.core_residual(matrix, -0.04, 0.001)
    assert residual != flipped and flipped[("o", "g")] == pytest.approx(0.08)


def test_matrix_needs_every_port():
    with pytest.raises(CharacterisationError, match="not"):
        characterise.matrix_from_drives({"g": {"g": 1.0, "o": 2.0}, "o": {"g": 1.0}})


# Printed operating points

def test_printed_values():
    log = "v(iref) = 7.889e-01\ni(vir) = 1.0e-04\n"
    assert printed(log, ["v(iref)", "i(vir)"]) == {"v(iref)": 0.7889, "i(vir)": 1e-4}


@pytest.mark.parametrize("log, message", [
    ("i(vir) = 1.0e-04\n", "0 times"),
    ("v(iref) = 7.889e-01\nv(iref) = 7.889e-01\n", "2 times"),
    ("v(iref) = nan-ish\n", "not a number"),
    ("v(iref) = nan\n", "not a finite number"),
])
def test_printed_refuses(log, message):
    with pytest.raises(SimulationError, match=message):
        printed(log, ["v(iref)"])


def test_printed_in_order():
    log = "".join(f"i(vdv) = {value}e-06\n" for value in (0, 11, 22))
    assert printed(log, ["i(vdv)"], times=3)["i(vdv)"] == pytest.approx([0, 11e-6, 22e-6])
    with pytest.raises(SimulationError, match="expected 4"):
        printed(log, ["i(vdv)"], times=4)


# Cascode gate, body effect and mixed terms

FULL = dict(LAW, vgs0=0.79, vcs0=1.18)


CASCODE = dict(FULL, lam=0.7, vt2=0.62, dibl=0.04, cut_gate=0.15)
BIAS_AND_LOW = ((0.79, 1.8), (0.79, 0.9), (0.94, 0.9))


def cascode_sweeps(truth, points=BIAS_AND_LOW, stop=1.8):
    vcs = np.arange(0.0, stop, 0.01)
    return [(gate, drain, vcs, characterise.drain_current(truth, gate, drain, vcs)) for gate, drain in points]


def test_cascode_fit_recovers_pull_cut_drain_and_gate():
    found, error = characterise.fit_cascode(cascode_sweeps(CASCODE), FULL)
    print(f"cascode fit {found}, error {100 * error:.3f}%")
    assert found["lam"] == pytest.approx(0.7, rel=0.02)
    assert found["vt2"] == pytest.approx(0.62, abs=0.01)
    assert found["dibl"] == pytest.approx(0.04, abs=0.004)
    assert found["cut_gate"] == pytest.approx(0.15, abs=0.015)
    assert error < 1e-3


def test_cascode_fit_keeps_the_signs():
    # the cut must move the other way when the low drain's or the raised gate's current is the higher
    truth = dict(CASCODE, dibl=-0.04, cut_gate=-0.15)
    found, _ = characterise.fit_cascode(cascode_sweeps(truth), FULL)
    assert found["dibl"] == pytest.approx(-0.04, abs=0.004)
    assert found["cut_gate"] == pytest.approx(-0.15, abs=0.015)


def test_drain_and_gate_move_the_cut_only_near_it():
    plain = dict(CASCODE, dibl=0.0, cut_gate=0.0)
    for change, inputs in (("dibl", (0.79, 0.9)), ("cut_gate", (0.94, 1.8))):
        params = dict(plain, **{change: CASCODE[change]})
        near = characterise.drain_current(params, *inputs, 0.66) / characterise.drain_current(plain, *inputs, 0.66)
        far = characterise.drain_current(params, *inputs, 1.18) / characterise.drain_current(plain, *inputs, 1.18)
        print(f"{change}: {near:.4f} near the cut, {far:.4f} at the bias's cascode gate")
        assert abs(near - 1) > 0.1
        assert far == pytest.approx(1.0, abs=0.05)
    at_bias = characterise.drain_current(CASCODE, 0.79, 1.8, 0.66) / characterise.drain_current(plain, 0.79, 1.8, 0.66)
    assert at_bias == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("points, stop, reverse, message", [
    (BIAS_AND_LOW, 1.0, False, "both sides"),
    (BIAS_AND_LOW, 1.8, True, "does not rise"),
    (((0.79, 1.8), (0.94, 1.8)), 1.8, False, "drain at least"),
    (((0.79, 1.8), (0.79, 0.9)), 1.8, False, "gate at least"),
    (((0.79, 1.5), (0.79, 0.9), (0.94, 0.9)), 1.8, False, "at the bias"),
])
def test_cascode_fit_refuses(points, stop, reverse, message):
    sweeps = cascode_sweeps(CASCODE, points, stop)
    if reverse:
        sweeps = [(gate, drain, vcs, current[::-1]) for gate, drain, vcs, current in sweeps]
    with pytest.raises(CharacterisationError, match=message):
        characterise.fit_cascode(sweeps, FULL)


def test_cascode_fit_refuses_a_garbled_sweep():
    sweeps = cascode_sweeps(CASCODE)
    gate, drain, vcs, current = sweeps[1]
    sweeps[1] = (gate, drain, vcs, np.where(vcs > 1.0, np.nan, current))
    with pytest.raises(CharacterisationError):
        characterise.fit_cascode(sweeps, FULL)


def test_body_effect_lowers_the_current_as_the_source_rises():
    params = dict(FULL, eta=0.2)
    plain = characterise.drain_current(params, 0.79, 1.8, 1.18, 0.0)
    raised = characterise.drain_current(params, 0.79, 1.8, 1.18, 0.01)
    lowered = characterise.drain_current(dict(params, eta=0.0), 0.79 - 0.002, 1.8, 1.18)
    assert raised < plain
    assert raised == pytest.approx(lowered, rel=1e-9)


def test_drain_admittance_splits_the_source_slope():
    params = dict(FULL, lam=0.7, vt2=0.62, eta=0.2)
    drain = characterise.drain_admittance(params, 0.79, 1.8, 1.18)
    gm, gd, gc = drain[("o", "g")], drain[("o", "o")], drain[("o", "c")]
    assert gm > 0 and gc > 0
    assert drain[("o", "s")] == pytest.approx(-gm * 1.2 - gd - gc, rel=1e-4)
    assert all(drain[("s", port)] == -drain[("o", port)] for port in "gsoc")


def test_polynomial_terms_known_answer():
    x, y = np.meshgrid(np.linspace(-0.05, 0.05, 11), np.linspace(-0.5, 0.5, 21))
    value = 3e-3 + 0.04 * x + 2e-3 * y + 0.18 * x**2 + 1.2e-3 * x * y - 1.6e-5 * y**2 + 0.038 * x**3 + 6e-3 * x**2 * y
    terms = characterise.polynomial_terms(x, y, value)
    assert terms[(2, 0)] == pytest.approx(0.18, rel=1e-6)
    assert terms[(1, 1)] == pytest.approx(1.2e-3, rel=1e-6)
    assert terms[(2, 1)] == pytest.approx(6e-3, rel=1e-6)
    assert terms[(1, 2)] == pytest.approx(0.0, abs=1e-9)


def test_polynomial_terms_refuses_a_small_grid():
    with pytest.raises(CharacterisationError, match="cannot carry"):
        characterise.polynomial_terms([0.0, 0.1, 0.2], [0.0, 0.1, 0.2], [1.0, 2.0, 3.0])


def test_mixed_terms_make_the_law_match_the_grid():
    x, y = (grid.reshape(-1) for grid in np.meshgrid(np.arange(-0.05, 0.051, 0.01), np.arange(-0.5, 0.51, 0.05)))
    params = dict(FULL, lam=0.7, vt2=0.62)
    law = characterise.drain_current(params, 0.79 + x, 1.8 + y)
    measured = law + 1.2e-3 * x * y + 6e-3 * x**2 * y - 1.5e-4 * x * y**2 + 0.01 * x**3
    mixed, terms = characterise.fit_mixed(x, y, measured, params)
    fitted = characterise.polynomial_terms(x, y, characterise.drain_current(dict(params, **mixed), 0.79 + x, 1.8 + y))
    for term in ((1, 1), (2, 1), (1, 2), (3, 0), (2, 0)):
        print(term, terms[term], fitted[term])
        assert fitted[term] == pytest.approx(terms[term], rel=0.03, abs=1e-6)

    # a swapped sign on the mixed term must show
    wrong = dict(mixed, q11=-mixed["q11"])
    swapped = characterise.polynomial_terms(x, y, characterise.drain_current(dict(params, **wrong), 0.79 + x, 1.8 + y))
    assert swapped[(1, 1)] != pytest.approx(terms[(1, 1)], rel=0.5)


# Code pins

def test_switching_fit_recovers_the_threshold():
    volts = np.arange(0.0, 1.8001, 0.05)
    fraction = 0.5 * (1 + np.tanh((volts - 0.64) / 0.05))
    fraction = (fraction - fraction[0]) / (fraction[-1] - fraction[0])
    von, width, error = characterise.fit_switching(volts, fraction)
    assert von == pytest.approx(0.64, abs=0.002)
    assert width == pytest.approx(0.05, rel=0.05)
    assert error < 1e-3


def test_switching_fit_refuses_an_unnormalised_step():
    volts = np.arange(0.0, 1.8001, 0.05)
    with pytest.raises(CharacterisationError, match="from 0"):
        characterise.fit_switching(volts, 0.5 * (1 + np.tanh((volts - 0.64) / 0.05)) * 2)


# Dividers and junctions

def divider_sweep(upper_ohm, lower_ohm):
    vdd = np.arange(0.0, 1.98 + 1e-9, 0.02)
    return vdd, vdd * lower_ohm / (upper_ohm + lower_ohm), vdd / (upper_ohm + lower_ohm)


@pytest.mark.parametrize("upper, lower", [(31e3, 113e3), (113e3, 31e3)])
def test_divider_fit_recovers_each_half(upper, lower):
    upper_g, lower_g, error = characterise.fit_divider(*divider_sweep(upper, lower))
    print(f"divider: {1e-3 / upper_g:.3f} kohm over {1e-3 / lower_g:.3f} kohm, misfit {error:.2e}")
    assert upper_g == pytest.approx(1 / upper, rel=1e-9)
    assert lower_g == pytest.approx(1 / lower, rel=1e-9)
    assert error < 1e-9


def test_divider_fit_refuses_a_diode():
    # a resistor from VDD into a diode puts the node at no fixed share of the supply
    vdd = np.arange(0.0, 1.98 + 1e-9, 0.02)
    node = np.minimum(0.7 * vdd, 0.6 + 0.05 * vdd)
    current = (vdd - node) / 30e3
    with pytest.raises(CharacterisationError, match="departs from two resistors"):
        characterise.fit_divider(vdd, node, current)


@pytest.mark.parametrize("change, message", [
    ("nan", "not a number|finite"),
    ("short", "at least 8 points"),
    ("above", "leaves the range"),
    ("reversed", "not increasing"),
    ("sign", "draws no current"),
])
def test_divider_fit_refuses_a_garbled_sweep(change, message):
    vdd, node, current = divider_sweep(31e3, 113e3)
    if change == "nan":
        current[40] = np.nan
    elif change == "short":
        vdd, node, current = vdd[:12], node[:12], current[:12]
    elif change == "above":
        node[50] = vdd[50] + 0.1
    elif change == "reversed":
        vdd = vdd[::-1]
    else:
        current = -current
    with pytest.raises(CharacterisationError, match=message):
        characterise.fit_divider(vdd, node, current)


def test_junction_fit_recovers_the_law():
    volts = np.arange(0.1, 1.8 + 1e-9, 0.05)
    capacitance = characterise.junction_law(volts, 1.2e-12, 0.17e-12, 0.86, 0.59)
    (base, scale, built_in, grading), error = characterise.fit_junction(volts, capacitance)
    print(f"junction: {base:.4e} F + {scale:.4e} F, {built_in:.4f} V, grading {grading:.4f}")
    assert (base, scale) == pytest.approx((1.2e-12, 0.17e-12), rel=1e-4)
    assert (built_in, grading) == pytest.approx((0.86, 0.59), rel=1e-4)
    assert error < 1e-6


def test_junction_law_is_the_models():
    # 1 + V/pb = 2 at V = pb, so the varying part halves at grading 1
    assert characterise.junction_law(0.8, 1.0, 2.0, 0.8, 1.0) == pytest.approx(2.0)
    assert characterise.junction_law(0.0, 1.0, 2.0, 0.8, 0.5) == pytest.approx(3.0)


@pytest.mark.parametrize("change, message", [
    ("rising", "does not fall"),
    ("forward", "forward bias"),
    ("short", "at least 8 points"),
    ("nan", "not a number|finite"),
    ("step", "departs from a junction law"),
])
def test_junction_fit_refuses_a_garbled_sweep(change, message):
    volts = np.arange(0.1, 1.8 + 1e-9, 0.05)
    capacitance = characterise.junction_law(volts, 1.2e-12, 0.17e-12, 0.86, 0.59)
    if change == "rising":
        capacitance = capacitance[::-1]
    elif change == "forward":
        volts = volts - 0.2
    elif change == "short":
        volts, capacitance = volts[:6], capacitance[:6]
    elif change == "nan":
        capacitance[3] = np.nan
    else:
        capacitance = 1.2e-12 + 0.1e-12 * (volts < 0.9) - 1e-16 * volts
    with pytest.raises(CharacterisationError, match=message):
        characterise.fit_junction(volts, capacitance)
