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
