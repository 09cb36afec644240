# Datasheet curve tests

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "scripts")]

import curves  # noqa: E402
import datasheet_plots  # noqa: E402
from datasheet_plots import PlotError  # noqa: E402
from syltune.measure import MeasurementError  # noqa: E402
from syltune.spicedata import SpiceDataError  # noqa: E402

K = 1.380649e-23
AC_FREQ = np.arange(235e6, 400.01e6, 0.25e6)
NOISE_FREQ = np.arange(235e6, 400.01e6, 1e6)


def records(noise_factor, gain=lambda freq: 0.5 + 0.0 * freq):
    """AC and noise records of a source into a stage with the given noise factor and gain."""
    ac = {"frequency": AC_FREQ, "v(out)": gain(AC_FREQ) * (1 + 0.3j), "v(in)": 0.5 + 0.0j * AC_FREQ}
    density = np.sqrt(4 * K * 290.0 * 50.0 * (noise_factor - 1)) * np.abs(gain(NOISE_FREQ) * (1 + 0.3j))
    return ac, {"frequency": NOISE_FREQ, "onoise_spectrum": density}


# Noise figure curve

def test_noise_figure_curve_known_answer():
    ac, noise = records(2.0)
    freq, nf = curves.noise_figure_curve(ac, noise)
    print(f"NF of a noise factor of 2: {nf.min():.5f} to {nf.max():.5f} dB at {len(freq)} points")
    assert np.array_equal(freq, NOISE_FREQ)
    assert np.allclose(nf, 10 * math.log10(2), atol=1e-6)


def test_noise_figure_curve_takes_gain_at_each_noise_frequency():
    # A gain that rises with frequency gives a flat NF only if every point is matched
    ac, noise = records(3.0, gain=lambda freq: freq / 100e6)
    _, nf = curves.noise_figure_curve(ac, noise)
    assert np.allclose(nf, 10 * math.log10(3), atol=1e-6)

    ac["v(out)"] = ac["v(out)"][::-1]
    _, nf = curves.noise_figure_curve(ac, noise)
    assert nf[0] < 10 * math.log10(3) - 1
    assert nf[-1] > 10 * math.log10(3) + 1


@pytest.mark.parametrize(
    "change, fault",
    [
        (lambda ac, noise: noise.update(frequency=NOISE_FREQ + 0.1e6), "not on the AC grid"),
        (lambda ac, noise: noise.pop("onoise_spectrum"), "no onoise_spectrum"),
        (lambda ac, noise: ac.pop("v(out)"), r"no v\(out\)"),
        (lambda ac, noise: noise.update(onoise_spectrum=noise["onoise_spectrum"][:-1]), "lengths differ"),
    ],
)
def test_noise_figure_curve_refuses(change, fault):
    ac, noise = records(2.0)
    change(ac, noise)
    with pytest.raises(MeasurementError, match=fault):
        curves.noise_figure_curve(ac, noise)


# Least value in the band

@pytest.mark.parametrize("order", ["rising", "falling"])
def test_lowest_in_band_both_orders(order):
    freq = np.array([280e6, 285e6, 300e6, 330e6, 345e6, 350e6])
    values = np.array([-30.0, -12.0, -15.0, -18.0, -14.0, -40.0])
    if order == "falling":
        values[1:5] = values[1:5][::-1]
    value, where = curves.lowest_in_band(freq, values, (285e6, 345e6))
    print(f"{order}: least {value} at {where:g} Hz")
    assert value == -18.0
    assert where == (330e6 if order == "rising" else 300e6)


@pytest.mark.parametrize(
    "freq, values, band, fault",
    [
        ([290e6, 340e6], [1.0, 2.0], (285e6, 345e6), "not the band"),
        ([280e6, 350e6], [1.0, 2.0], (345e6, 285e6), "is empty"),
        ([280e6, 350e6], [1.0], (285e6, 345e6), "do not form one trace"),
        ([280e6, 350e6], [1.0, np.nan], (285e6, 345e6), "non-finite"),
        ([350e6, 280e6], [1.0, 2.0], (285e6, 345e6), "not strictly increasing"),
        ([280e6, 350e6], [1.0, 2.0], (285e6, 345e6), "no point between"),
    ],
)
def test_lowest_in_band_refuses(freq, values, band, fault):
    with pytest.raises(MeasurementError, match=fault):
        curves.lowest_in_band(freq, values, band)


# Rollett K curve

def sp_record(freq, s11=0.2, s12=0.5, s21=0.5, s22=0.2):
    ones = np.ones(len(freq), dtype=complex)
    return {"frequency": np.asarray(freq, dtype=float),
            "S_1_1": s11 * ones, "S_1_2": s12 * ones, "S_2_1": s21 * ones, "S_2_2": s22 * ones}


def test_rollett_k_curve_known_answer():
    # K = (1 - 0.04 - 0.04 + 0.21^2) / (2 * 0.25) with Delta = 0.04 - 0.25
    freq = np.logspace(np.log10(5e6), np.log10(4e9), 117)
    band, k = curves.rollett_k_curve(sp_record(freq))
    print(f"K of the reflective attenuator: {k[0]:.5f}, {len(band)} points in the band")
    assert np.allclose(k, 1.9282, atol=1e-9)
    assert band[0] >= 10e6 * (1 - 1e-7) and band[-1] <= 3e9 * (1 + 1e-7)
    assert len(band) == np.count_nonzero((freq >= 10e6) & (freq <= 3e9))


def test_rollett_k_curve_refuses():
    freq = np.logspace(np.log10(5e6), np.log10(4e9), 117)
    record = sp_record(freq)
    record.pop("S_2_1")
    with pytest.raises(MeasurementError, match="S_2_1"):
        curves.rollett_k_curve(record)
    with pytest.raises(MeasurementError, match="not the band"):
        curves.rollett_k_curve(sp_record(np.linspace(20e6, 4e9, 50)))


# Least of a set of figures

@pytest.mark.parametrize("order", ["rising", "falling"])
def test_least_both_orders(order):
    figures = {0: 8.99, 1: 9.47, 2: 10.1}
    if order == "falling":
        figures = dict(zip(figures, reversed(list(figures.values()))))
    code, value = curves.least(figures)
    assert value == 8.99
    assert code == (0 if order == "rising" else 2)


def test_least_refuses_nothing():
    with pytest.raises(MeasurementError, match="no figures"):
        curves.least({})


# Reading the runs

def test_figures_from_log(cases):
    log = (cases / "curves_command.log").read_text()
    values = datasheet_plots.figures(log, ["code_285", "code_345", "peak_code1_mhz"], "log")
    assert values == {"code_285": 11.0, "code_345": 1.0, "peak_code1_mhz": 344.584}


@pytest.mark.parametrize(
    "name, fault",
    [
        ("code_285", "'eleven' is not a number"),
        ("code_345", "printed 2 times"),
        ("peak_code0_mhz", "not finite"),
        ("peak_code1_mhz", "printed 0 times"),
    ],
)
def test_figures_refuse_garbled_log(cases, name, fault):
    log = (cases / "curves_command_garbled.log").read_text()
    with pytest.raises(PlotError, match=fault):
        datasheet_plots.figures(log, [name], "log")


def test_check_extracted(cases):
    datasheet_plots.check_extracted(cases / "curves_cells_extracted.spice")
    with pytest.raises(PlotError, match="syltune_gsbank not simulated from the extraction"):
        datasheet_plots.check_extracted(cases / "curves_cells_schematic.spice")
    with pytest.raises(PlotError, match="is missing"):
        datasheet_plots.check_extracted(cases / "no_such_cells.spice")


def fake_run(root, cases, log="curves_command.log", corner="tt_027C_1v80"):
    folder = root / "spec" / "curves" / corner
    folder.mkdir(parents=True)
    shutil.copy(cases / log, folder / "command.log")
    shutil.copy(cases / "curves_cells_extracted.spice", folder / "cells.spice")
    return folder


def test_open_run_refuses_missing_parts(tmp_path, cases):
    with pytest.raises(PlotError, match="no run there"):
        datasheet_plots.open_run(tmp_path / "absent")
    folder = fake_run(tmp_path / "run", cases)
    run = datasheet_plots.open_run(tmp_path / "run")
    assert (run.bench, run.corner) == ("curves", "tt_027C_1v80")
    (folder / "command.log").unlink()
    with pytest.raises(PlotError, match="command.log is missing"):
        datasheet_plots.open_run(tmp_path / "run")


def test_sort_runs_needs_every_locked_corner(tmp_path, cases):
    fake_run(tmp_path / "curves_tt", cases)
    with pytest.raises(PlotError, match="no sweep run at tt_027C_1v80, ss_085C_1v62_rclow"):
        datasheet_plots.sort_runs([tmp_path / "curves_tt"])
    fake_run(tmp_path / "curves_ss", cases, corner="ss_085C_1v62_rclow")
    with pytest.raises(PlotError, match="expected one curves run, found 2"):
        datasheet_plots.sort_runs([tmp_path / "curves_tt", tmp_path / "curves_ss"])


def test_load_curves_refuses_bad_records(tmp_path, cases):
    folder = fake_run(tmp_path / "run", cases)
    run = datasheet_plots.open_run(tmp_path / "run")
    with pytest.raises(SpiceDataError, match="code0_ac.txt: file not found"):
        datasheet_plots.load_curves(run)
    shutil.copy(cases / "wrdata_bad_line.txt", folder / "code0_ac.txt")
    with pytest.raises(SpiceDataError, match="does not parse"):
        datasheet_plots.load_curves(run)

    garbled = fake_run(tmp_path / "garbled", cases, log="curves_command_garbled.log")
    with pytest.raises(PlotError, match="not a number"):
        datasheet_plots.load_curves(datasheet_plots.open_run(garbled.parents[2]))


def test_script_fails_on_missing_run(tmp_path, capsys):
    status = datasheet_plots.main([str(tmp_path / "absent")])
    message = capsys.readouterr().err
    print(message)
    assert status == 1
    assert "no run there" in message
