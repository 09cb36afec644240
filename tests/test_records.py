# Long-record reader tests

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from syltune import corners, records, sim
from syltune.records import RecordError

CASES = Path(__file__).parent / "cases"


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
    assert typical["beta"] == pytest.approx(0.348476264)
    assert typical["c_gs"] == pytest.approx(-3.58263719e-13)


def test_missing_parameter_file_fails(names, tmp_path):
    with pytest.raises(RecordError, match="model parameter file not found"):
        records.read_parameters(tmp_path / "model_parameters.txt", names)


@pytest.mark.parametrize("case, fault", [
    ("garbled", r"line 2 is not 'name = value'"),
    ("bad_value", r"line 2 gives vth the value '0.726V', not a number"),
    ("short", r"212 model parameters missing \(g_rr, g_rg"),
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

def test_tester_points_of_the_record_corners():
    corners = records.load_corners()
    points = {name: records.tester_point(name) for name in records.CORNERS}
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



def test_limit_is_inclusive():
    assert not records.Outcome(300, 9, 308.0).missed
    assert records.Outcome(300, 9, 308.01).missed
    assert records.Outcome(300, 9, 291.9).missed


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


# Locked corners

def test_locked_corners_follow_the_limits_file():
    names = corners.locked_corners()
    print(names)
    assert names == ["tt_027C_1v80", "ss_085C_1v62_rclow", "ss_n40C_1v62_rchigh", "ss_085C_1v62_rchigh",
                     "ff_n40C_1v98_rchigh"]
    assert set(records.CORNERS) < set(names)


def test_locked_corners_refuse_a_missing_or_empty_file(tmp_path):
    with pytest.raises(corners.CornerError, match="configuration not found"):
        corners.locked_corners(tmp_path / "missing.toml")
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "models"\n')
    with pytest.raises(corners.CornerError, match="holds no corners"):
        corners.locked_corners(empty)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = \n")
    with pytest.raises(corners.CornerError):
        corners.locked_corners(garbled)
