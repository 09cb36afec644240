"""Results tables from a sign-off report."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import results  # noqa: E402
from results import ResultsError  # noqa: E402

CASES = Path(__file__).parent / "cases"
CORE = "* core\n"
README = "# Syltune\n\n<!-- begin results -->\nold table\n<!-- end results -->\n\n## Using it\n"
DATASHEET = ("Syltune\n=======\n\n.. begin electrical\n\nold\n\n.. end electrical\n\nLayout\n------\n\n"
             ".. begin cells\n\n.. end cells\n\n.. begin macro\n\n.. end macro\n")


def rows():
    return results.load_rows(CASES / "results_config.toml")


def report_folder(folder, report=None, values=None):
    """A report folder as signoff leaves it, from the fixture with edits."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "spec").mkdir(exist_ok=True)
    data = json.loads((CASES / "results_report.json").read_text())
    if report:
        report(data)
    (folder / "report.json").write_text(json.dumps(data))
    text = (CASES / "results_values.csv").read_text()
    (folder / "spec" / "values.csv").write_text(values(text) if values else text)
    return folder


def by_name(run):
    return {result.row.name: result for result in run.results}


def items(data):
    return data["checks"]["spec"]["items"]


def test_known_answer(tmp_path):
    run = results.read_run(report_folder(tmp_path / "syltune"), rows())
    found = by_name(run)
    print({name: (result.worst, result.where, result.typical) for name, result in found.items()})
    expected = {"gain_a": (26.733, "ss_085C_1v62_rclow", 27.9403, 26.733, 29.039),
                "gain_b": (27.3225, "ss_085C_1v62_rclow", 28.4402, 27.3225, 29.431),
                "nf_a": (1.392, "ss_085C_1v62_rchigh", 1.0834, 0.8667, 1.392),
                "nf_b": (1.2838, "ss_085C_1v62_rchigh", 0.9878, 0.7984, 1.2838),
                "step_mismatch": (0.8642, "tt_027C_1v80 sample 2", None, 0.8642, 0.8658),
                "power": (5.899381, "tt_027C_1v80", 5.899381, 5.899381, 5.899381),
                "nf_stretch": (0.9878, "tt_027C_1v80", 0.9878, 0.9878, 0.9878)}
    assert list(found) == list(expected)
    for name, (worst, where, typical, least, most) in expected.items():
        result = found[name]
        assert (result.worst, result.where, result.typical, result.least, result.most) == (
            worst, where, typical, least, most), name
        assert result.status == "met"
    assert run.verdict == "PASS"
    assert found["step_mismatch"].count == 3


def test_table_cells():
    result = results.Result(rows()["gain_b"], "met", 27.3225, "ss_085C_1v62_rclow", 28.4402, 27.3225, 29.431, 3)
    assert results.cells(result) == {"limit": "at least 20 dB", "typical": "28.44 dB", "worst": "27.32 dB",
                                     "where": "ss_085C_1v62_rclow", "least": "27.32 dB", "most": "29.43 dB",
                                     "status": "met"}
    assert results.figure(5.19898e-05) == "0.00005199"
    assert results.figure(-14.6786) == "-14.68"
    assert results.figure(352.891) == "352.9"


def test_pending_row_shown_unmet(tmp_path):
    run = results.read_run(report_folder(tmp_path / "syltune"), rows(), pending={"nf_b", "mim_overcount"})
    result = by_name(run)["nf_b"]
    assert (result.status, result.pending, result.worst) == ("unmet", True, 1.2838)
    line = [line for line in results.markdown_table([run]).splitlines() if line.startswith("| nf_b ")]
    assert line == ["| nf_b | at most 4 dB | 0.9878 dB | 1.284 dB | ss_085C_1v62_rchigh | unmet, pending |"]


def refused(tmp_path, match, report=None, values=None, pending=frozenset()):
    folder = report_folder(tmp_path / "syltune", report, values)
    with pytest.raises(ResultsError, match=match) as error:
        results.read_run(folder, rows(), pending)
    print(error.value)


def test_garbled_value_fails(tmp_path):
    refused(tmp_path, "'1.2x38' is not a number", values=lambda text: text.replace("1.2838,", "1.2x38,"))


def test_nan_value_fails(tmp_path):
    refused(tmp_path, "not a finite number", values=lambda text: text.replace("0.7984,", "nan,"))


def test_row_missing_from_values_fails(tmp_path):
    strip = lambda text: "".join(line for line in text.splitlines(True) if not line.startswith("gain_b,"))
    refused(tmp_path, "row gain_b is missing", values=strip)


def test_row_missing_from_report_fails(tmp_path):
    def drop(data):
        data["checks"]["spec"]["items"] = [item for item in items(data) if item["name"] != "nf_a"]
    refused(tmp_path, "row nf_a is missing", report=drop)


def test_stretch_note_missing_fails(tmp_path):
    def drop(data):
        data["checks"]["spec"]["notes"] = data["checks"]["spec"]["notes"][:1]
    refused(tmp_path, "row nf_stretch is missing", report=drop)


@pytest.mark.parametrize("verdict", ["FAIL", "ERROR", ""])
def test_bad_verdict_fails(tmp_path, verdict):
    refused(tmp_path, "verdict", report=lambda data: data.update(verdict=verdict))


def test_missing_report_fails(tmp_path):
    with pytest.raises(ResultsError, match="report.json is missing"):
        results.read_run(tmp_path / "syltune", rows())


def test_worst_with_swapped_sign_fails(tmp_path):
    def swap(data):
        items(data)[0]["text"] = items(data)[0]["text"].replace("26.733 dB", "-26.733 dB", 1)
    refused(tmp_path, "is not the values' worst", report=swap)


def test_worst_at_the_wrong_end_fails(tmp_path):
    values = lambda text: text.replace("nf_a,ff_n40C_1v98_rchigh,0.8667", "nf_a,ff_n40C_1v98_rchigh,2.8667")
    refused(tmp_path, "is not the values' worst", values=values)


def test_unparsed_item_fails(tmp_path):
    refused(tmp_path, "cannot parse", report=lambda data: items(data)[2].update(text="1.392 dB somewhere"))


def test_pass_with_unmet_row_fails(tmp_path):
    refused(tmp_path, "verdict PASS while gain_a is unmet", report=lambda data: items(data)[0].update(status="fail"))


def test_open_with_unmet_row_shown(tmp_path):
    def open_run(data):
        data["verdict"] = "OPEN"
        items(data)[0]["status"] = "fail"
    run = results.read_run(report_folder(tmp_path / "syltune", open_run), rows())
    assert by_name(run)["gain_a"].status == "unmet"


def tree(tmp_path, pending=""):
    """A git tree with the fixture's configurations, reports and documents."""
    root = tmp_path / "tree"
    (root / "signoff").mkdir(parents=True)
    (root / "spice").mkdir()
    (root / "doc").mkdir()
    for name in results.CONFIGS:
        shutil.copy(CASES / "results_config.toml", root / results.CONFIGS[name])
    (root / "signoff" / "pending").write_text(pending)
    (root / "spice" / "syltune_core.spice").write_text(CORE)
    (root / "README.md").write_text(README)
    (root / "doc" / "datasheet.rst").write_text(DATASHEET)
    environment = dict(os.environ, GIT_AUTHOR_NAME="test", GIT_AUTHOR_EMAIL="test@example.com",
                       GIT_COMMITTER_NAME="test", GIT_COMMITTER_EMAIL="test@example.com",
                       GIT_AUTHOR_DATE="2026-12-24T12:00:00Z", GIT_COMMITTER_DATE="2026-12-24T12:00:00Z")
    for command in (["init", "-q"], ["add", "-A"], ["commit", "-q", "-m", "tree"]):
        subprocess.run(["git", "-C", str(root), *command], check=True, env=environment)
    for name in results.CONFIGS:
        report_folder(root / "build" / "signoff" / name)
    return root


def generate(root):
    results.write(root, root / "build" / "signoff", root / "README.md", root / "doc" / "datasheet.rst")


def test_documents_written(tmp_path):
    root = tree(tmp_path, pending="nf_b    still open\nmim_overcount    tool item\n")
    generate(root)
    commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    readme = (root / "README.md").read_text()
    print(readme)
    assert "old table" not in readme
    prose = " ".join(readme.split())
    assert f"of commit {commit} (the HEAD of the tree that ran" in prose
    assert "syltune ended in SIGNOFF PASS on" in prose
    assert "<!-- Generated by make results" in readme
    assert "| gain_a | at least 20 dB | 27.94 dB | 26.73 dB | ss_085C_1v62_rclow | met |" in readme
    assert "| nf_b | at most 4 dB | 0.9878 dB | 1.284 dB | ss_085C_1v62_rchigh | unmet, pending |" in readme
    assert "| step_mismatch | at least 0.5 |  | 0.8642 | 3 samples | met |" in readme
    assert "signoff/pending also lists mim_overcount" in prose
    assert readme.endswith("<!-- end results -->\n\n## Using it\n")
    datasheet = (root / "doc" / "datasheet.rst").read_text()
    assert ".. Generated by make results" in datasheet
    assert "last, \\|Delta\\| escaped" in datasheet
    assert "     - 26,260" in datasheet


def test_changed_input_fails(tmp_path):
    root = tree(tmp_path)
    (root / "spice" / "syltune_core.spice").write_text("* core, changed\n")
    subprocess.run(["git", "-C", str(root), "commit", "-q", "-a", "-m", "change"], check=True,
                   env=dict(os.environ, GIT_AUTHOR_NAME="test", GIT_AUTHOR_EMAIL="test@example.com",
                            GIT_COMMITTER_NAME="test", GIT_COMMITTER_EMAIL="test@example.com"))
    with pytest.raises(ResultsError, match="is not the file that the report hashed"):
        generate(root)


def test_commit_named_in_report_is_used(tmp_path):
    root = tree(tmp_path)
    for name in results.CONFIGS:
        report_folder(root / "build" / "signoff" / name, report=lambda data: data.update(commit="abc1234"))
    generate(root)
    readme = " ".join((root / "README.md").read_text().split())
    assert "of commit abc1234 (named in the reports)" in readme


def test_missing_marker_fails(tmp_path):
    root = tree(tmp_path)
    (root / "README.md").write_text("# Syltune\n")
    with pytest.raises(ResultsError, match="markers of block results"):
        generate(root)


# Rows with both bounds

def two_sided():
    return results.Row("ratio", "both", 28.5, high=36.0)


@pytest.mark.parametrize("places, worst, where", [
    ([("tt_027C_1v80", 31.3), ("ss_085C_1v62_rclow", 30.48), ("ff_n40C_1v98_rchigh", 34.5)], 34.5,
     "ff_n40C_1v98_rchigh"),
    ([("tt_027C_1v80", 31.3), ("ss_085C_1v62_rclow", 29.0), ("ff_n40C_1v98_rchigh", 34.5)], 29.0,
     "ss_085C_1v62_rclow"),
])
def test_two_sided_row_takes_the_value_nearest_a_bound(places, worst, where):
    text = f"{worst} (at least 28.5, at most 36) at {where}; 3 values from {min(v for _, v in places)} to " \
           f"{max(v for _, v in places)}"
    result = results.summarize(two_sided(), "pass", text, places, "test")
    assert result.worst == worst and result.where == where
    assert results.limit_text(two_sided()) == "28.5 to 36"


def test_two_sided_row_refuses_a_wrong_worst():
    places = [("tt_027C_1v80", 31.3), ("ss_085C_1v62_rclow", 30.48), ("ff_n40C_1v98_rchigh", 34.5)]
    with pytest.raises(ResultsError, match="not the values' worst"):
        results.summarize(two_sided(), "pass", "30.48 (at least 28.5, at most 36) at ss_085C_1v62_rclow; "
                          "3 values from 30.48 to 34.5", places, "test")
