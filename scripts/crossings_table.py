"""Crossings and tolerance records into doc/crossings.rst."""

import csv
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from syltune.report import prose, stamp_sentence, table  # noqa: E402

RUNS = ROOT / "build" / "crossings"
OUT = ROOT / "doc" / "crossings.rst"
GROUP = 4

EXTREME_ROWS = ("nf_285", "nf_315", "nf_345", "s11_285", "s11_315", "s11_345", "gain_285", "gain_315", "gain_345",
                "peak_285", "peak_315", "peak_345", "monotonic", "stability", "stability_delta", "power",
                "input_step", "reach_code0", "reach_code15", "inband_step", "power_settled", "power_startup")
TOLERANCE_COLUMNS = (("S11 (dB)", ("s11_285", "s11_315", "s11_345"), max),
                     ("NF (dB)", ("nf_285", "nf_315", "nf_345"), max),
                     ("gain (dB)", ("gain_285", "gain_315", "gain_345"), min),
                     ("peak error (MHz)", ("peak_285", "peak_315", "peak_345"), max),
                     ("code 0 (MHz)", ("reach_code0",), min),
                     ("code 15 (MHz)", ("reach_code15",), max),
                     ("step (MHz)", ("inband_step",), max),
                     ("K", ("stability",), min),
                     ("abs(Delta)", ("stability_delta",), max))
SETTINGS = {"lg_tol": "Lg", "ld_tol": "Ld", "iref_tol": "reference"}
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")


class TableError(RuntimeError):
    pass


def verdicts(log):
    """Row name -> (met, what signoff printed) from one run's log."""
    found = {}
    for line in log.read_text().splitlines():
        match = ROW_LINE.match(line)
        if match:
            name, status, rest = match.groups()
            found[name] = (status.startswith("met"), f"{status}: {rest}")
    return found


def values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        return {}
    with path.open() as stream:
        return {row["row"]: float(row["value"]) for row in csv.DictReader(stream)}


def collect(manifest):
    """Corner label -> row -> (value or None, met, printed) over every run of the manifest."""
    records = {}
    for run in manifest["runs"]:
        label = " ".join([run["corner"]] + run["at"])
        log = RUNS / f"{run['folder']}.log"
        if not log.is_file():
            raise TableError(f"{log} is missing")
        found = verdicts(log)
        if not found:
            raise TableError(f"{log} holds no row verdicts")
        figures = values(RUNS / run["folder"])
        rows = records.setdefault(label, {})
        for name, (met, printed) in found.items():
            rows[name] = (figures.get(name), met, printed)
    return records


def cell(entry, digits=2):
    if entry is None:
        return "not run"
    value, met, _ = entry
    if value is None:
        return "not measured"
    text = f"{value:.{digits}f}" if abs(value) < 100 else f"{value:.1f}"
    return text if met else f"{text} (missed)"


def extremes_section(records, corners):
    parts = []
    for start in range(0, len(corners), GROUP):
        group = corners[start:start + GROUP]
        rows = [[name] + [cell(records[corner].get(name)) for corner in group] for name in EXTREME_ROWS]
        parts.append(table(["row"] + group, rows))
    return "\n\n".join(parts)


def setting_label(setting):
    words = []
    for word in setting:
        name, factor = word.split("=")
        words.append(f"{SETTINGS[name]} {round(100 * float(factor)) - 100:+d}%")
    return ", ".join(words) or "nominal"


def tolerance_section(records, manifest, base):
    rows = []
    seen = []
    for run in manifest["runs"]:
        if run["corner"] != base or run["config"] != "signoff/syltune.toml":
            continue
        label = " ".join([run["corner"]] + run["at"])
        if label in seen:
            continue
        seen.append(label)
        entries = records[label]
        row = [setting_label(run["at"])]
        for _, names, pick in TOLERANCE_COLUMNS:
            present = [entries.get(name) for name in names]
            if any(entry is None or entry[0] is None for entry in present):
                row.append("not measured")
                continue
            worst = pick(present, key=lambda entry: entry[0])
            row.append(cell(worst) if all(entry[1] for entry in present) else f"{worst[0]:.2f} (missed)")
        rows.append(row)
    return table(["setting"] + [heading for heading, _, _ in TOLERANCE_COLUMNS], rows)


def misses(records):
    """One line a run and reason, naming the rows that missed or gave no figure."""
    lines = []
    for label, rows in records.items():
        reasons = {}
        for name, (_, met, printed) in rows.items():
            if not met:
                status, _, detail = printed.partition(": ")
                if status.startswith("not measured"):
                    detail = detail.split("exited with 1: ")[-1].split("; see ")[0]
                else:
                    detail = f"{detail.split(' at ')[0]}"
                reasons.setdefault(status, []).append((name, detail))
        for status, entries in reasons.items():
            if status.startswith("not measured"):
                names = ", ".join(name for name, _ in entries)
                lines.append(f"- {label}: {names} {status}, because {entries[0][1]}")
            else:
                lines += [f"- {label}: {name} {status}, {detail}" for name, detail in entries]
    return lines


def main():
    path = RUNS / "manifest.json"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run make crossings")
    manifest = json.loads(path.read_text())
    records = collect(manifest)
    corners = list(dict.fromkeys(run["corner"] for run in manifest["runs"] if run["config"] == "corners/crossings.toml"))
    bases = list(dict.fromkeys(run["corner"] for run in manifest["runs"] if run["config"] == "signoff/syltune.toml"))
    failed = [run["folder"] for run in manifest["runs"] if run["exit"] != 0]
    print(f"{len(manifest['runs'])} runs, {len(failed)} with a failed row or bench")

    text = [
        ".. Generated by scripts/crossings_table.py from build/crossings (make crossings); do not edit.",
        "",
        "Corner crossings and board tolerances",
        "=====================================",
        "",
        prose(stamp_sentence(manifest["stamp"]) + f" It ran {len(manifest['runs'])} bench runs on the extracted "
              "leaf cells under the routed top netlist, each with one ngspice thread."),
        "",
        "Extremes",
        "--------",
        "",
        prose("The locked corners pair each process extreme with the temperature, supply and passives that make "
              "one group of rows worst. The runs below take every other extreme of the specification's ranges "
              "(slow and fast, -40 and 85 C, 1.62 and 1.98 V, passives low and high) through the sweep, trim, "
              "stability and power benches, with corners/crossings.toml. A cell reads 'not measured' where the "
              "bench gave no figure, and the reason is listed under Misses."),
        "",
        extremes_section(records, corners),
        "",
        "Board tolerances",
        "----------------",
        "",
        prose("One code tunes both tanks, so the input match leans on the board's inductors and on the reference "
              "current. The trim, sweep and stability benches ran at three locked corners with Lg and Ld each 1%, "
              "2% and 5% off, the reference at 90% and 110%, and the pairs that detune the two tanks the same way "
              "(Lg high with Ld low, and the reverse) with the reference at both ends, each set by signoff sim's "
              "--at on signoff/syltune.toml. The tester's sweep sees the same board, so the trim runs with the "
              "same parts. Each cell gives the worst of the three trimmed targets."),
        "",
    ]
    for base in bases:
        text += [base, "~" * len(base), "", tolerance_section(records, manifest, base), ""]
    text += ["Misses", "------", ""]
    clean = sum(all(met for _, met, _ in rows.values()) for rows in records.values())
    text += [prose(f"{clean} of {len(records)} cases met every row that their benches feed. The others are "
                   "listed below with what signoff printed."), ""]
    text += misses(records)
    OUT.write_text("\n".join(text) + "\n")
    print(f"wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
