"""Parsing of the area-only MIM record."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import mim_area  # noqa: E402
from mim_area import RecordError  # noqa: E402

NAMES = ["code0_peak_mhz", "code15_peak_mhz", "inband_step_mhz"]
FIGURES = "monotonic = 1\ncode0_peak_mhz = 361.692\ncode15_peak_mhz = 282.963\ninband_step_mhz = 7.047\n"
VERDICTS = ("row reach_code0, met on the schematic: 361.692 MHz (at least 349) at ss_085C_1v62_rclow\n"
            "row reach_code15, missed on the schematic: 282.963 MHz (at most 281) at ss_085C_1v62_rclow\n")


def fake_run(runs, netlist, figures=FIGURES, verdicts=VERDICTS, included=None):
    """A run folder as signoff sim leaves it, with the bench's log and deck."""
    corner = "ss_085C_1v62_rclow"
    name = mim_area.folder_name(corner, netlist)
    netlist_file = mim_area.NETLISTS[netlist][1]
    folder = runs / name / "spec" / "sweep" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("-- 16 codes\n" + figures)
    (folder / netlist_file).write_text("* cells\n")
    (folder / "sweep.sp").write_text(f"* sweep of all codes\n.include {folder}/{included or netlist_file}\n")
    (runs / f"{name}.log").write_text(verdicts)
    return corner


def test_figures_read():
    values = mim_area.figures(FIGURES, NAMES, "run")
    print(values)
    assert values == {"code0_peak_mhz": 361.692, "code15_peak_mhz": 282.963, "inband_step_mhz": 7.047}


@pytest.mark.parametrize("log", [FIGURES.replace("inband_step_mhz = 7.047\n", ""),
                                 FIGURES + "code0_peak_mhz = 361.692\n",
                                 FIGURES.replace("282.963", "nan"),
                                 FIGURES.replace("282.963", "282.9x3")])
def test_figures_refused(log):
    with pytest.raises(RecordError) as refused:
        mim_area.figures(log, NAMES, "run")
    print(refused.value)


def test_run_read(tmp_path):
    corner = fake_run(tmp_path, "area_only")
    values = mim_area.read_run(corner, "area_only", 1, NAMES, runs=tmp_path)
    assert values["code15_peak_mhz"] == 282.963


def test_run_missing_figure_fails(tmp_path):
    corner = fake_run(tmp_path, "extracted", figures=FIGURES.replace("code0_peak_mhz = 361.692\n", ""))
    with pytest.raises(RecordError, match="code0_peak_mhz is printed 0 times"):
        mim_area.read_run(corner, "extracted", 1, NAMES, runs=tmp_path)


def test_run_on_the_wrong_netlist_fails(tmp_path):
    corner = fake_run(tmp_path, "area_only", included="cells.spice")
    with pytest.raises(RecordError, match="does not include"):
        mim_area.read_run(corner, "area_only", 1, NAMES, runs=tmp_path)


@pytest.mark.parametrize("verdicts, exit_code", [
    ("row reach_code0, not measured: 1 of 1 runs gave no value\n", 1),
    (VERDICTS.replace("missed", "met"), 1),
    (VERDICTS, 2),
    ("", 0)])
def test_failed_bench_fails(tmp_path, verdicts, exit_code):
    corner = fake_run(tmp_path, "extracted", verdicts=verdicts)
    with pytest.raises(RecordError) as refused:
        mim_area.read_run(corner, "extracted", exit_code, NAMES, runs=tmp_path)
    print(refused.value)


def test_verdict_words():
    assert mim_area.verdict(349.0, "min", 349.0) == "349.00 met"
    assert mim_area.verdict(282.963, "max", 281.0) == "282.96 missed"
