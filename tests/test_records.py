# Long-record tests

import importlib.util
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from syltune import characterise, measure, sim

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous"

# Import the script, which is not a package
spec = importlib.util.spec_from_file_location("records", ROOT / "scripts" / "records.py")
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)
RecordError = records.RecordError

# Cubic amplifier y = A1 x + A3 x^3 on the EMF, with its IIP3 at -7 dBm
A1 = 30.0
IIP3_DBM = -7.0
A3 = -4.0 / 3.0 * A1 / measure.emf_peak_for_dbm(IIP3_DBM) ** 2
P1DB_DBM = IIP3_DBM + 10 * math.log10(1 - 10 ** (-1 / 20))


def cubic(x, a3=A3):
    return A1 * x + a3 * x**3


def cubic_gain_db(level_dbm, a3=A3):
    emf = measure.emf_peak_for_dbm(level_dbm)
    return 20 * math.log10(abs(A1 + 0.75 * a3 * emf**2))


@pytest.fixture(scope="module")
def names():
    return records.instance_parameters()


@pytest.fixture(scope="module")
def typical(names):
    # values of the model bench at tt_027C_1v80
    return records.read_parameters(CASES / "model_parameters_typical.txt", names)


# Parameter files

def test_every_instance_parameter_is_read(names, typical):
    print(f"{len(names)} instance parameters in the model")
    assert len(names) > 100
    assert list(typical) == names
    assert typical["beta"] == pytest.approx(0.348477110)
    assert typical["c_gs"] == pytest.approx(-3.52471136e-13)


def test_missing_parameter_file_fails(names, tmp_path):
    with pytest.raises(RecordError, match="model parameter file not found"):
        records.read_parameters(tmp_path / "model_parameters.txt", names)


@pytest.mark.parametrize("case, fault", [
    ("garbled", r"line 2 is not 'name = value'"),
    ("bad_value", r"line 2 gives vth the value '0.726V', not a number"),
    ("short", r"126 model parameters missing \(g_rr, g_rg"),
    ("repeated", r"line 3 gives beta a second time"),
])
def test_garbled_parameter_file_fails(names, case, fault):
    with pytest.raises(RecordError, match=fault):
        records.read_parameters(CASES / f"model_parameters_{case}.txt", names)


def test_unknown_parameter_fails(names, tmp_path):
    path = tmp_path / "model_parameters.txt"
    text = (CASES / "model_parameters_typical.txt").read_text()
    path.write_text(text + "gain_boost = 1.0\n")
    with pytest.raises(RecordError, match="gain_boost not instance parameters"):
        records.read_parameters(path, names)


def test_unfinished_model_run_fails(names, tmp_path):
    corner = records.Corner("tt_027C_1v80", 27.0, 1.8)
    bench = tmp_path / "model_tt_027C_1v80" / "spec" / "model" / "tt_027C_1v80"
    bench.mkdir(parents=True)
    shutil.copy(CASES / "model_parameters_typical.txt", bench / "model_parameters.txt")
    with pytest.raises(RecordError, match="command.log is missing"):
        records.model_run(corner, names, runs=tmp_path)
    (bench / "command.log").write_text("peak_gain_error_code0_db = 0.1\n")
    with pytest.raises(RecordError, match="did not finish"):
        records.model_run(corner, names, runs=tmp_path)
    (bench / "command.log").write_text("peak_gain_error_db = 0.0753\npeak_freq_error_mhz = 0.8895\n")
    with pytest.raises(RecordError, match="header.spice is missing"):
        records.model_run(corner, names, runs=tmp_path)
    (bench / "header.spice").write_text(".temp 85\n.param vdd=1.62\n")
    with pytest.raises(RecordError, match="not at tt_027C_1v80"):
        records.model_run(corner, names, runs=tmp_path)
    (bench / "header.spice").write_text(".temp 27\n.param vdd=1.8\n")
    run = records.model_run(corner, names, runs=tmp_path)
    assert run.gain_error_db == pytest.approx(0.0753) and run.commit == "not stamped"


# Corners

def test_tester_points_of_the_locked_corners():
    corners = records.load_corners()
    points = {name: records.tester_point(name) for name in records.LOCKED}
    print(points)
    assert points == {"tt_027C_1v80": "tt_027C_1v80", "ss_085C_1v62_rclow": "ss_027C_1v80_rclow",
                      "ss_n40C_1v62_rchigh": "ss_027C_1v80_rchigh", "ff_n40C_1v98_rchigh": "ff_027C_1v80_rchigh"}
    assert corners["ss_n40C_1v62_rchigh"] == records.Corner("ss_n40C_1v62_rchigh", -40.0, 1.62)
    for point in points.values():
        assert (corners[point].temp, corners[point].vdd) == (27.0, 1.8)
    with pytest.raises(RecordError, match="does not hold a temperature"):
        records.tester_point("nokit_typical")


def test_deck_holds_no_kit_models(typical):
    corner = records.Corner("ss_085C_1v62_rclow", 85.0, 1.62)
    if not sim.MODEL.is_file():
        with pytest.raises(RecordError, match="make model"):
            records.model_deck("title", corner, "", "")
        return
    text = records.model_deck("gain", corner, sim.testbench(3, model=typical), "op")
    assert text.startswith("* gain\n")
    assert re.search(r"(?m)^\.temp 85$", text) and re.search(r"(?m)^\.param vdd=1.62$", text)
    assert f"pre_osdi {sim.MODEL}" in text
    assert ".lib" not in text and "sky130" not in text


# Largest and typical

@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_largest_takes_the_magnitude(order):
    values = {285: 1.0, 300: -3.0, 315: 2.5, 345: 0.5}
    items = sorted(values.items(), reverse=order == "descending")
    assert records.largest(dict(items)) == (300, -3.0)
    assert records.largest(dict(items[:1] + [(330, 2.9)])) == (330, 2.9)


def test_largest_keeps_the_first_of_a_tie_and_refuses_gaps():
    assert records.largest({290: -2.0, 310: 2.0}) == (290, -2.0)
    with pytest.raises(RecordError, match="no values"):
        records.largest({})
    with pytest.raises(RecordError, match="value of 300"):
        records.largest({285: 1.0, 300: None})


@pytest.mark.parametrize("values, median", [
    ([1.0, -3.0, 2.0], 2.0),
    ([2.0, -3.0, 1.0], 2.0),
    ([-10.0, 1.0, 3.0, 2.0], 2.5),
    ([4.0, -0.5], 2.25),
])
def test_typical_is_the_median_magnitude(values, median):
    assert records.typical(values) == pytest.approx(median)


def test_typical_refuses_nothing_and_nan():
    with pytest.raises(RecordError, match="no values"):
        records.typical([])
    with pytest.raises(RecordError, match="non-finite"):
        records.typical([1.0, math.nan])


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_summary_names_target_code_and_misses(order):
    outcomes = [records.Outcome(285, 15, 286.0), records.Outcome(300, 11, 296.5),
                records.Outcome(315, 7, 324.5), records.Outcome(330, 3, 331.0),
                records.Outcome(345, None, None, "refused: target above the reach")]
    if order == "descending":
        outcomes.reverse()
    summary = records.summarise(outcomes)
    print(summary)
    assert (summary.largest_target, summary.largest_code) == (315, 7)
    assert summary.largest_mhz == pytest.approx(9.5)
    assert summary.typical_mhz == pytest.approx(2.25)
    assert sorted(outcome.target for outcome in summary.misses) == [315, 345]


def test_limit_is_inclusive():
    assert not records.Outcome(300, 9, 308.0).missed
    assert records.Outcome(300, 9, 308.01).missed
    assert records.Outcome(300, 9, 291.9).missed


# 1 dB point

def test_cubic_one_db_point_on_a_ladder():
    levels = np.arange(-30.0, 0.5, 0.5)
    gains = [cubic_gain_db(level) for level in levels]
    point = records.one_db_point(levels, gains, cubic_gain_db(-60.0))
    print(f"1 dB point {point:.3f} dBm, closed form {P1DB_DBM:.3f} dBm")
    assert point == pytest.approx(P1DB_DBM, abs=0.05)
    assert P1DB_DBM == pytest.approx(IIP3_DBM - 9.64, abs=0.01)


def test_cubic_one_db_point_by_search():
    calls = []

    def gain_at(levels):
        calls.append(list(levels))
        return [cubic_gain_db(level) for level in levels]

    point, reference = records.compression_search(gain_at)
    referred = brentq(lambda level: cubic_gain_db(records.REFERENCE_DBM) - 1 - cubic_gain_db(level), -30, -12)
    print(f"search: {point:.3f} dBm after {sum(map(len, calls))} levels, {referred:.3f} dBm against -40 dBm")
    assert point == pytest.approx(referred, abs=0.01)
    assert point == pytest.approx(P1DB_DBM, abs=0.05)
    assert reference == pytest.approx(cubic_gain_db(records.REFERENCE_DBM))
    assert len(calls) == 2
    assert min(calls[1]) > P1DB_DBM - 2 and max(calls[1]) < P1DB_DBM + 2

    # twice the cubic term moves the point down 3 dB
    stronger, _ = records.compression_search(lambda levels: [cubic_gain_db(level, 2 * A3) for level in levels])
    assert stronger == pytest.approx(P1DB_DBM - 10 * math.log10(2), abs=0.05)


def test_one_db_point_refuses_what_it_cannot_place():
    gains = [30.0, 29.8, 29.5]
    with pytest.raises(RecordError, match="never 1 dB"):
        records.one_db_point([-30, -20, -10], gains, 30.0)
    with pytest.raises(RecordError, match="already 1 dB down"):
        records.one_db_point([-30, -20, -10], gains, 31.0)
    with pytest.raises(RecordError, match="given twice"):
        records.one_db_point([-30, -20, -20], gains, 30.0)
    with pytest.raises(RecordError, match="at least two pairs"):
        records.one_db_point([-30, -20], gains, 30.0)
    with pytest.raises(RecordError, match="linear range"):
        records.compression_search(lambda levels: [cubic_gain_db(level, 1e4 * A3) for level in levels])


def synthetic_record(function, tones_hz, emf, stop=6e-6):
    step = 1.0 / (records.SAMPLES_PER_CYCLE * (2 * max(tones_hz) - min(tones_hz)))
    time = np.arange(0.0, stop + step / 2, step)
    source = sum(emf * np.cos(2 * np.pi * tone * time) for tone in tones_hz)
    return time, source, function(source)


def test_single_tone_gain_of_a_cubic():
    emf = measure.emf_peak_for_dbm(-15.0)
    time, source, out = synthetic_record(cubic, [315e6], emf, stop=4e-6)
    gain = records.single_tone_gain(time, source, out, 315e6, 2e-6, 4e-6, "cubic")
    print(f"gain at -15 dBm {gain:.4f} dB, closed form {cubic_gain_db(-15.0):.4f} dB")
    assert gain == pytest.approx(cubic_gain_db(-15.0), abs=1e-3)


def test_single_tone_gain_refuses_a_drifting_output():
    emf = measure.emf_peak_for_dbm(-30.0)
    time, source, out = synthetic_record(cubic, [315e6], emf, stop=4e-6)
    with pytest.raises(RecordError, match="not settled"):
        records.single_tone_gain(time, source, out * (1 + 2e4 * time), 315e6, 2e-6, 4e-6, "drift")


# IIP3

def two_tone_levels(function, centre=315e6):
    low, high = centre - 1e6, centre + 1e6
    levels = []
    for level in records.TWO_TONE_DBM:
        time, source, out = synthetic_record(function, [low, high], measure.emf_peak_for_dbm(level))
        levels.append(records.two_tone_level(time, source, out, low, high, 4e-6, 6e-6, f"{level:g} dBm"))
    return levels


def test_cubic_iip3_and_slope():
    levels = two_tone_levels(cubic)
    available, _, iip3, margin = levels[0]
    slopes = records.im3_slopes(*levels)
    print(f"IIP3 {iip3:.3f} dBm at {available:.2f} dBm, slopes {slopes}, {margin:.1f} dB over the floor")
    assert available == pytest.approx(records.TWO_TONE_DBM[0], abs=1e-3)
    assert iip3 == pytest.approx(IIP3_DBM, abs=0.05)
    assert slopes == pytest.approx((3.0, 3.0), abs=0.02)
    assert margin > records.FLOOR_MARGIN_DB


def test_fifth_order_is_no_intercept():
    levels = two_tone_levels(lambda x: A1 * x - 1e9 * x**5)
    slopes = records.im3_slopes(*levels)
    print(f"fifth-order slopes {slopes}")
    assert min(slopes) > 4.5
    run = records.Intercept(levels[0][2], slopes, -80.0, 60.0)
    iip3, reason = records.resolved_iip3({"default": run})
    assert iip3 is None and "slope" in reason


def intercept(iip3, slopes=(3.0, 3.0), margin=60.0):
    return records.Intercept(iip3, slopes, -60.0, margin)


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_resolved_iip3_takes_the_lower(order):
    runs = [("default", intercept(-6.5)), ("tight", intercept(-7.2))]
    if order == "descending":
        runs.reverse()
    assert records.resolved_iip3(dict(runs)) == (-7.2, "")


@pytest.mark.parametrize("runs, reason", [
    ({"default": intercept(-6.0), "tight": intercept(-7.5)}, "IIP3 moves 1.50 dB"),
    ({"default": intercept(-7.0), "tight": intercept(-7.0, slopes=(3.0, 2.4))}, "slope 2.40 with tight"),
    ({"default": intercept(-7.0, slopes=(3.6, 3.0)), "tight": intercept(-7.0)}, "slope 3.60 with default"),
    ({"default": intercept(-7.0, margin=30.0), "tight": intercept(-7.0)}, "30.0 dB over the fit's floor"),
])
def test_unresolved_iip3_gives_its_reason(runs, reason):
    iip3, why = records.resolved_iip3(runs)
    assert iip3 is None and reason in why
    with pytest.raises(RecordError, match="no two-tone runs"):
        records.resolved_iip3({})


# Spread

def zero_draw():
    return dict.fromkeys(records.VARIATIONS, 0.0)


@pytest.fixture(scope="module")
def sizes():
    return records.Sizes.from_netlists()


def drain_current(params):
    return float(characterise.drain_current(params, params["viref0"], params["vds0"]))


def test_zero_draw_changes_nothing(typical, sizes):
    out = records.perturb(typical, zero_draw(), sizes)
    assert out.keys() == typical.keys()
    for name, value in typical.items():
        assert out[name] == pytest.approx(value, rel=1e-9, abs=1e-12), name


def test_mim_draw_scales_every_mim_branch(typical, sizes):
    draw = dict(zero_draw(), mim=1.0)
    out = records.perturb(typical, draw, sizes)
    for name in ("gs_c0", "gs_cbit3", "d_c0", "d_cbit0"):
        assert out[name] / typical[name] == pytest.approx(1 + records.MIM_PROCESS, rel=1e-12)
    assert out["gv_c0"] == typical["gv_c0"] and out["c_gg"] == typical["c_gg"]


def test_unit_mismatch_falls_with_the_bit_size(typical, sizes):
    out = records.perturb(typical, dict(zero_draw(), gs_cbit0=1.0, gs_cbit3=1.0), sizes)
    lsb = out["gs_cbit0"] / typical["gs_cbit0"] - 1
    msb = out["gs_cbit3"] / typical["gs_cbit3"] - 1
    print(f"one-sigma LSB {100 * lsb:.4f}%, MSB {100 * msb:.4f}%")
    assert lsb == pytest.approx(4.7e-3 / (7.7 + 0.15), rel=1e-9)
    assert msb == pytest.approx(lsb / math.sqrt(8), rel=1e-9)


def test_mirror_holds_the_current_through_process(typical, sizes):
    base = drain_current(typical)
    longer = records.perturb(typical, dict(zero_draw(), polycd=1.0), sizes)
    assert longer["beta"] < typical["beta"]
    assert drain_current(longer) == pytest.approx(base, rel=1e-6)
    assert longer["viref0"] > typical["viref0"]


@pytest.mark.parametrize("device, sign", [("vth_m1", -1), ("vth_m3", +1)])
def test_threshold_mismatch_moves_the_current(typical, sizes, device, sign):
    base = drain_current(typical)
    out = records.perturb(typical, dict(zero_draw(), **{device: 1.0}), sizes)
    change = drain_current(out) / base - 1
    print(f"+1 sigma on {device}: drain current {100 * change:+.2f}%")
    assert np.sign(change) == sign
    assert 0.005 < abs(change) < 0.1


def test_draws_are_fixed_by_the_seed():
    first, again, other = records.draws(3, 11), records.draws(3, 11), records.draws(3, 12)
    assert first == again and first != other
    assert list(first[0]) == list(records.VARIATIONS)


@pytest.mark.parametrize("name, pattern, value", [
    ("models_global.spice", r"sw_mm_cmim\s*=\s*(\S+)", records.MIM_MISMATCH),
    ("models_global.spice", r"sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*(\S+)", records.VTH_MISMATCH),
    ("models_global.spice", r"vary sw_vth0_sky130_fd_pr__nfet_01v8_mc\s+dist=gauss\s+std=([\d.]+)", records.VTH_PROCESS),
    ("models_global.spice", r"vary sw_cap_mim_ca\s+dist=gauss\s+std=([\d.]+)", 100 * records.MIM_PROCESS),
    ("parameters_cap_nom.spice", r"sw_cap_mim_dw = \{([\d.]+e-\d+)", 1e-6 * records.MIM_GROWTH_UM),
    ("parameters_fet_tt.spice", r"sw_polycd = .*AGAUSS\(0,([\d.e+-]+),1\)", records.POLY_CD_PROCESS),
    ("parameters_fet_tt.spice", r"sw_nsd_pw_cj = .*GAUSS\(0,([\d.e+-]+),1\)", records.JUNCTION_PROCESS),
    ("models_fet.spice", r"lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5E-6[\s\S]*?lint = \{([\d.E+-]+)-sw_polycd\}",
     records.LINT),
])
def test_sigmas_are_the_kits(name, pattern, value):
    path = KIT / name
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    text = path.read_text()

    # Search the bins of nfet_01v8 itself, which follow its subcircuit
    if name == "models_fet.spice":
        text = text[text.index(".subckt  sky130_fd_pr__nfet_01v8  d g s b"):]
    found = re.search(pattern, text)
    assert found, f"{pattern} not found in {path}"
    assert float(found.group(1)) == pytest.approx(value, rel=1e-6)


def test_threshold_weight_is_the_kits():
    text = (KIT / "models_fet.spice").read_text()
    subcircuit = text[text.index(".subckt  sky130_fd_pr__nfet_01v8  d g s b"):]
    assert "delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}" in subcircuit[:2000]
    assert records.vth_weight(300, 0.15) == pytest.approx(1.3705, abs=1e-4)


# Decks on the model

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed")
    target = tmp_path_factory.mktemp("model") / "syltune_lna.osdi"
    print("compiling the model")
    done = subprocess.run(["openvaf", str(records.MODEL_SOURCE), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        pytest.fail(f"openvaf failed:\n{done.stdout}\n{done.stderr}")
    return target


def test_peak_of_one_code_on_the_model(osdi, typical, tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "MODEL", osdi)
    corner = records.Corner("tt_027C_1v80", 27.0, 1.8)
    peaks = records.code_peaks(tmp_path, "peak", corner, typical, [7])
    peak, gain = peaks[7]
    print(f"code 7 peaks at {peak:.3f} MHz, {gain:.2f} dB")
    assert 290 < peak < 320 and 25 < gain < 35
    assert (tmp_path / ".spiceinit").read_text() == sim.SPICEINIT


def test_trim_on_the_model(osdi, typical, tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "MODEL", osdi)
    corner = records.Corner("tt_027C_1v80", 27.0, 1.8)
    outcomes = records.trim_outcomes(tmp_path, "trim", corner, corner, typical, typical, [285, 315, 400])
    for outcome in outcomes:
        print(outcome)
    low, middle, outside = outcomes
    assert low.code > middle.code
    assert abs(low.error_mhz) < records.LIMIT_MHZ and abs(middle.error_mhz) < records.LIMIT_MHZ
    assert outside.missed and outside.code is None and "above the reach" in outside.reason


def test_failed_deck_raises(osdi, tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "MODEL", osdi)
    corner = records.Corner("tt_027C_1v80", 27.0, 1.8)
    text = records.model_deck("broken", corner, "R1 a 0 1k", "ac lin 3 1e6 2e6\nwrdata broken.txt v(nowhere)")
    with pytest.raises(sim.SimulationError, match="ngspice failed"):
        records.run_deck(tmp_path, "broken", text)
