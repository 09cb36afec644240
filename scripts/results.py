"""Results tables from the sign-off reports."""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CONFIGS = {"syltune": "signoff/syltune.toml", "syltune_core": "signoff/syltune_core.toml",
           "syltune_lna": "signoff/syltune_lna.toml"}
PENDING = "signoff/pending"
TYPICAL = "tt_027C_1v80"
VERDICTS = ("PASS", "OPEN")
DIGITS = 4

# sign-off items that are not [[spec]] rows
LISTINGS = {"corners"}

ITEM = re.compile(r"^(?P<worst>\S+)(?: (?P<unit>[^\s(]+))? \((?P<limit>at (?:least|most) [^\s,)]+(?:, at most [^\s)]+)?)\) "
                  r"at (?P<where>.+?)"
                  r"(?:; (?P<count>\d+) values from (?P<least>\S+) to (?P<most>\S+?)(?:, \d+ outside)?)?$")
STRETCH = re.compile(r"^stretch row (\w+), ([^:]+): (.*)$")
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
TOLERANCE = 1e-4


class ResultsError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    bound: str
    limit: float
    unit: str = ""
    about: str = ""
    cell: str = ""
    stretch: bool = False
    samples: int = 0
    high: float | None = None


@dataclass
class Result:
    row: Row
    status: str
    worst: float
    where: str
    typical: float | None
    least: float
    most: float
    count: int
    pending: bool = False


@dataclass
class Run:
    name: str
    verdict: str
    date: str
    inputs: dict
    commit: str
    results: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    checks: dict = field(default_factory=dict)


def load_rows(path):
    """Row name -> Row from one configuration and the file that it includes."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
        specs = list(data.get("spec", []))
        if "include" in data:
            specs = tomllib.loads((path.parent.parent / data["include"]).read_text()).get("spec", []) + specs
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"cannot read {path}: {error}")
    rows = {}
    for spec in specs:
        bounds = [bound for bound in ("min", "max") if bound in spec]
        if not bounds:
            raise ResultsError(f"{path}: row {spec.get('name')} has no min or max")
        high = float(spec["max"]) if len(bounds) == 2 else None
        if high is not None and high <= float(spec["min"]):
            raise ResultsError(f"{path}: row {spec.get('name')} has its max at or under its min")
        rows[spec["name"]] = Row(spec["name"], "both" if high is not None else bounds[0], float(spec[bounds[0]]),
                                 spec.get("unit", ""), spec.get("about", ""), spec.get("cell", ""),
                                 bool(spec.get("stretch")), int(spec.get("samples", 0)), high)
    if not rows:
        raise ResultsError(f"{path} defines no rows")
    return rows


def load_pending(path):
    """Names listed in the pending file, one item a line."""
    path = Path(path)
    if not path.is_file():
        return set()
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip()}


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ResultsError(f"{what}: '{text}' is not a number")
    if not math.isfinite(value):
        raise ResultsError(f"{what}: '{text}' is not a finite number")
    return value


def same(first, second):
    return math.isclose(first, second, rel_tol=TOLERANCE, abs_tol=1e-12)


def read_values(path, rows):
    """Row name -> [(where, value)] in file order."""
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ResultsError(f"{path} has no row, where, value and unit columns")
        for line, entry in enumerate(reader, start=2):
            what = f"{path}:{line}"
            if None in entry.values() or None in entry:
                raise ResultsError(f"{what}: wrong number of fields")
            name = entry["row"]
            if name not in rows:
                raise ResultsError(f"{what}: row {name} is not defined in the configuration")
            if entry["unit"] != rows[name].unit:
                raise ResultsError(f"{what}: unit '{entry['unit']}' where {name} is in '{rows[name].unit}'")
            places = values.setdefault(name, [])
            if any(where == entry["where"] for where, _ in places):
                raise ResultsError(f"{what}: {name} at {entry['where']} is given twice")
            places.append((entry["where"], number(entry["value"], what)))
    return values


def summarize(row, status, text, places, what):
    """One row's figures, checked against what the report printed."""
    match = ITEM.match(text)
    if not match:
        raise ResultsError(f"{what}: cannot parse '{text}'")
    if row.bound == "both":
        worst = min((value for _, value in places), key=lambda value: min(value - row.limit, row.high - value))
    else:
        worst = (min if row.bound == "min" else max)(value for _, value in places)
    printed = number(match["worst"], what)
    if not same(worst, printed):
        raise ResultsError(f"{what}: the report's worst {printed} is not the values' worst {worst}")
    found = dict(places)
    where = match["where"]
    if where not in found or not same(found[where], worst):
        raise ResultsError(f"{what}: the report puts the worst at {where}, where values.csv holds no {worst}")
    least = min(found.values())
    most = max(found.values())
    count = int(match["count"] or 1)
    if count != len(places):
        raise ResultsError(f"{what}: the report counts {count} values and values.csv holds {len(places)}")
    if match["count"] and not (same(number(match["least"], what), least) and same(number(match["most"], what), most)):
        raise ResultsError(f"{what}: the report's range {match['least']} to {match['most']} is not {least} to {most}")
    if (match["unit"] or "") != row.unit:
        raise ResultsError(f"{what}: unit '{match['unit'] or ''}' where the row is in '{row.unit}'")
    samples = [SAMPLE.match(where) for where, _ in places]
    if row.samples:
        if not all(samples) or len(places) != row.samples:
            raise ResultsError(f"{what}: expected {row.samples} samples, found {len(places)} values")
        typical = None
    else:
        if any(samples):
            raise ResultsError(f"{what}: a row without samples holds sample values")
        typical = found.get(TYPICAL)
        if typical is None:
            raise ResultsError(f"{what}: no value at {TYPICAL}")
    if status not in ("pass", "fail") and not status.startswith(("met", "missed")):
        raise ResultsError(f"{what}: unknown status '{status}'")
    met = status == "pass" or status.startswith("met")
    return Result(row, "met" if met else "unmet", worst, where, typical, least, most, count)


def report_date(path):
    return datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d")


def read_run(folder, rows, pending=frozenset()):
    """One configuration's report and values, every row checked."""
    folder = Path(folder)
    path = folder / "report.json"
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
        checks = report["checks"]
        spec = checks["spec"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ResultsError(f"{path} is not a sign-off report: {error}")
    if verdict not in VERDICTS:
        raise ResultsError(f"{path}: verdict {verdict}, so its figures are not published")
    print(f"reading {path}: SIGNOFF {verdict}")

    printed = {}
    for item in spec.get("items", []):
        name = item.get("name")
        if name in LISTINGS:
            continue
        if name not in rows:
            raise ResultsError(f"{path}: item {name} is not a row of the configuration")
        if name in printed:
            raise ResultsError(f"{path}: row {name} is reported twice")
        printed[name] = (item.get("status", ""), item.get("text", ""))
    for note in spec.get("notes", []):
        match = STRETCH.match(note)
        if match:
            printed[match[1]] = match[2], match[3]

    values = read_values(folder / "spec" / "values.csv", rows)
    run = Run(report.get("name", folder.name), verdict, report_date(path), report.get("inputs", {}),
              report.get("commit", ""), figures=report.get("figures", {}), checks=checks)
    for name, row in rows.items():
        if name not in printed:
            raise ResultsError(f"{path}: row {name} is missing")
        if name not in values:
            raise ResultsError(f"{folder / 'spec' / 'values.csv'}: row {name} is missing")
        status, text = printed[name]
        result = summarize(row, status, text, values[name], f"{path}: {name}")
        if result.status == "unmet" and verdict == "PASS" and not row.stretch:
            raise ResultsError(f"{path}: verdict PASS while {name} is unmet")
        if name in pending:
            result.status, result.pending = "unmet", True
        run.results.append(result)
        print(f"  {name}: worst {result.worst:g} at {result.where}, {result.status}")
    return run


def git(tree, *arguments, binary=False):
    done = subprocess.run(["git", "-C", str(tree), *arguments], capture_output=True, text=not binary)
    if done.returncode != 0:
        message = done.stderr if not binary else done.stderr.decode(errors="replace")
        raise ResultsError(f"git {' '.join(arguments)} in {tree} failed: {message.strip()}")
    return done.stdout


def run_commit(tree, runs):
    """The commit that made the reports, and how it was found."""
    named = {run.commit for run in runs if run.commit}
    if len(named) > 1:
        raise ResultsError(f"the reports name different commits: {', '.join(sorted(named))}")
    if named:
        return named.pop(), "named in the reports"
    commit = git(tree, "rev-parse", "--short", "HEAD").strip()

    # compare every committed input with the hash that the report holds, since a report from another
    # commit or from a changed tree would carry figures that this commit does not make
    for run in runs:
        for path, digest in sorted(run.inputs.items()):
            if path.startswith("build/"):
                continue
            content = git(tree, "show", f"{commit}:{path}", binary=True)
            if hashlib.sha256(content).hexdigest() != digest:
                raise ResultsError(f"{run.name}: {path} at commit {commit} is not the file that the report hashed")
    stamp = git(tree, "log", "-1", "--format=%cd", "--date=format:%Y-%m-%d", commit).strip()
    for run in runs:
        if run.date < stamp:
            raise ResultsError(f"{run.name}: report dated {run.date}, before its commit {commit} of {stamp}")
    return commit, "the HEAD of the tree that ran, since the reports name no commit"


def figure(value, integral=False):
    if value is None:
        return ""
    if integral:
        return f"{value:.0f}"
    if value == 0:
        return "0"
    decimals = max(0, DIGITS - 1 - math.floor(math.log10(abs(value))))
    text = f"{value:.{decimals}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def limit_text(row, unit=True):
    if row.bound == "both":
        text = f"{row.limit:g} to {row.high:g}"
    else:
        words = "at least" if row.bound == "min" else "at most"
        text = f"{words} {row.limit:g}"
    text += f" {row.unit}" if unit and row.unit else ""
    return f"{text} (stretch)" if row.stretch else text


def where_text(result):
    if result.row.samples:
        return f"{result.count} samples"
    if result.count == 1:
        return f"{result.where} only"
    return result.where


def status_text(result):
    return "unmet, pending" if result.pending else result.status


def integral(result):
    return all(float(value).is_integer() for value in (result.worst, result.least, result.most))


def cells(result, unit=True):
    """Limit, typical, worst, where, least and most of one row, as text."""
    whole = integral(result)
    suffix = f" {result.row.unit}" if unit and result.row.unit else ""
    show = lambda value: figure(value, whole) + suffix if value is not None else ""
    single = result.count == 1
    return {"limit": limit_text(result.row, unit),
            "typical": show(result.typical),
            "worst": show(result.worst),
            "where": where_text(result),
            "least": "" if single else show(result.least),
            "most": "" if single else show(result.most),
            "status": status_text(result)}


def verdict_sentence(run):
    rows = [result for result in run.results if not result.row.stretch]
    stretch = [result for result in run.results if result.row.stretch]
    met = lambda results: sum(result.status == "met" for result in results)
    text = (f"The configuration {run.name} ended in SIGNOFF {run.verdict} on {run.date} (the report's file time). "
            f"It met {met(rows)} of {len(rows)} rows")
    if stretch:
        text += f" and {met(stretch)} of {len(stretch)} stretch rows"
    faults = run.checks.get("faults", {}).get("items", [])
    if faults:
        caught = sum(item.get("status") == "pass" for item in faults)
        text += f", and caught {caught} of {len(faults)} planted faults"
    return text + "."


def head_lines(runs, commit, source):
    lines = [f"The figures come from the sign-off reports in build/signoff of commit {commit} ({source}). "
             f"Typical is {TYPICAL}."]
    lines += [verdict_sentence(run) for run in runs]
    return wrap(" ".join(lines))


def pending_sentence(results, pending):
    if not pending:
        return ""
    shown = sorted({result.row.name for result in results if result.pending})
    others = sorted(pending - set(shown))
    names = lambda items: ", ".join(items[:-1]) + (" and " if len(items) > 1 else "") + items[-1]
    parts = []
    if shown:
        parts.append(f"The rows {names(shown)} are listed in signoff/pending and shown as unmet.")
    if others:
        parts.append(f"signoff/pending also lists {names(others)}, which are not rows of these reports.")
    return " ".join(parts)


def wrap(text, width=100):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return "\n".join(lines + [line])


def markdown_table(runs):
    lines = ["| row | limit | typical | worst | at | status |", "|---|---|---|---|---|---|"]
    for run in runs:
        for result in run.results:
            text = cells(result)
            lines.append(f"| {result.row.name} | {text['limit']} | {text['typical']} | {text['worst']} | "
                         f"{text['where']} | {text['status']} |")
    return "\n".join(lines)


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header] + rows:
        for index, entry in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + entry if entry else ("   * -" if index == 0 else "     -"))
    return "\n".join(lines)


def rst_rows(run, with_cell=False):
    header = ["Row"] + (["Cell"] if with_cell else []) + ["Parameter", "Unit", "Limit", "Least", "Typical", "Most",
                                                           "Worst at", "Status"]
    rows = []
    for result in run.results:
        text = cells(result, unit=False)
        rows.append([result.row.name] + ([result.row.cell] if with_cell else []) +
                    [result.row.about.replace("|", "\\|"), result.row.unit, text["limit"], text["least"], text["typical"],
                     text["most"], text["where"], text["status"]])
    widths = ([12, 10, 30] if with_cell else [14, 34]) + [6, 10, 8, 8, 8, 14, 8]
    return list_table(header, rows, widths)


def cell_table(run):
    """Area and wiring of each drawn cell, with its DRC and LVS."""
    names = sorted({key.split(".")[0] for key in run.figures if key.endswith(".area_um2")})
    if not names:
        raise ResultsError(f"{run.name}: the report gives no cell areas")
    checks = {check: {item["name"]: item for item in run.checks.get(check, {}).get("items", [])}
              for check in ("drc", "lvs")}
    rows = []
    for name in names:
        wiring = run.figures.get(f"{name}.wiring_fF")
        area = number(str(run.figures[f"{name}.area_um2"]), f"{run.name}: {name} area")
        if wiring is None:
            raise ResultsError(f"{run.name}: the report gives no wiring capacitance of {name}")
        verdicts = []
        for check in ("drc", "lvs"):
            item = checks[check].get(name)
            if item is None:
                raise ResultsError(f"{run.name}: {check} of {name} is missing")
            verdicts.append(f"{item['status']}, {item['text']}")
        rows.append([name, f"{area:,.0f}", f"{number(str(wiring), name):,.0f}", *verdicts])
    return list_table(["Cell", "Area (um2)", "Wiring (fF)", "DRC", "LVS"], rows, [18, 12, 12, 24, 34])


def replace_block(text, name, body, comment):
    """Put body between the begin and end markers of one block."""
    begin, end = comment(f"begin {name}"), comment(f"end {name}")
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ResultsError(f"the markers of block {name} must appear once each")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    notice = comment("Generated by make results (scripts/results.py) from build/signoff; do not edit.")
    return f"{head}{begin}\n\n{notice}\n\n{body}\n\n{end}{tail}"


def markdown_comment(text):
    return f"<!-- {text} -->"


def rst_comment(text):
    return f".. {text}"


def write(tree, reports, readme, datasheet):
    rows = {name: load_rows(Path(tree) / config) for name, config in CONFIGS.items()}
    pending = load_pending(Path(tree) / PENDING)
    runs = [read_run(Path(reports) / name, rows[name], pending) for name in CONFIGS]
    commit, source = run_commit(tree, runs)
    print(f"commit {commit} ({source})")
    head = head_lines(runs, commit, source)
    results = [result for run in runs for result in run.results]
    note = pending_sentence(results, pending)
    main, core, macro = runs

    readme_text = Path(readme).read_text()
    body = head + "\n\n" + markdown_table([main, macro]) + ("\n\n" + wrap(note) if note else "")
    readme_text = replace_block(readme_text, "results", body, markdown_comment)

    datasheet_text = Path(datasheet).read_text()
    body = head + "\n\n" + rst_rows(main) + ("\n\n" + wrap(note) if note else "")
    datasheet_text = replace_block(datasheet_text, "electrical", body, rst_comment)
    body = head_lines([core], commit, source) + "\n\n" + cell_table(core) + "\n\n" + rst_rows(core, with_cell=True)
    datasheet_text = replace_block(datasheet_text, "cells", body, rst_comment)
    body = head_lines([macro], commit, source) + "\n\n" + cell_table(macro) + "\n\n" + rst_rows(macro, with_cell=True)
    datasheet_text = replace_block(datasheet_text, "macro", body, rst_comment)

    # write both only once every block is ready
    Path(readme).write_text(readme_text)
    print(f"wrote {readme}")
    Path(datasheet).write_text(datasheet_text)
    print(f"wrote {datasheet}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tree", default=str(ROOT), help="the git tree that ran the sign-off")
    parser.add_argument("--reports", default=str(ROOT / "build" / "signoff"), help="folder of the report folders")
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.rst"))
    options = parser.parse_args(argv)
    try:
        write(options.tree, options.reports, options.readme, options.datasheet)
    except ResultsError as error:
        sys.exit(f"results: {error}")


if __name__ == "__main__":
    main()
