"""Sweep on the area-only MIM netlist."""

import argparse
import json
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from syltune import extraction, report  # noqa: E402
from syltune.corners import CornerError, locked_corners  # noqa: E402
from syltune.report import prose, stamp, stamp_sentence, table  # noqa: E402

CONFIG = "signoff/syltune.toml"
RUNS = ROOT / "build" / "mim_check"
RECORD = ROOT / "doc" / "records" / "mim_area.rst"
COMMAND = "make mim-check"

BENCH = "sweep"
ROWS = {"reach_code0": "Code 0 peak", "reach_code15": "Code 15 peak", "inband_step": "In-band step"}
NETLISTS = {"extracted": ((), "cells.spice"),
            extraction.SETTING: ((f"mim={extraction.SETTING}",), f"cells_mim_{extraction.SETTING}.spice")}
ROW_LINE = re.compile(r"(?m)^row (\w+), (met|missed|not measured)\b")


class RecordError(RuntimeError):
    pass


def limits():
    """Row -> (figure, 'min' or 'max', limit, unit) from the configuration's spec rows."""
    rows = {row["name"]: row for row in tomllib.loads((ROOT / CONFIG).read_text()).get("spec", [])}
    found = {}
    for name in ROWS:
        row = rows.get(name)
        if row is None:
            raise RecordError(f"{CONFIG} has no spec row {name}")
        bench, _, figure = row["figure"].partition(".")
        bounds = [bound for bound in ("min", "max") if bound in row]
        if bench != BENCH or len(bounds) != 1:
            raise RecordError(f"{CONFIG}: row {name} is not one bound on a figure of the {BENCH} bench")
        found[name] = (figure, bounds[0], float(row[bounds[0]]), row.get("unit", ""))
    return found


def jobs(corners):
    return [(corner, netlist) for corner in corners for netlist in NETLISTS]


def folder_name(corner, netlist):
    return f"{corner}_{netlist}"


def figures(log, names, label):
    return report.bench_figures(log, names, label, RecordError)


def check_verdicts(output, exit_code, label):
    """Raise unless signoff ran the bench, whatever the rows' verdicts."""
    verdicts = ROW_LINE.findall(output)
    if exit_code not in (0, 1) or not verdicts:
        raise RecordError(f"{label}: signoff exited with {exit_code} and gave {len(verdicts)} row verdicts")
    lost = [name for name, verdict in verdicts if verdict == "not measured"]
    if lost:
        raise RecordError(f"{label}: rows {', '.join(lost)} not measured")
    if exit_code == 1 and not any(verdict == "missed" for _, verdict in verdicts):
        raise RecordError(f"{label}: signoff exited with 1 although every row was met")


def read_run(corner, netlist, exit_code, names, runs=RUNS):
    """The bench's figures of one run, after checking that it ran on the netlist it was asked for."""
    name = folder_name(corner, netlist)
    output = runs / f"{name}.log"
    if not output.is_file():
        raise RecordError(f"{output} is missing")
    check_verdicts(output.read_text(), exit_code, name)

    # find the bench's own folder
    folders = [path.parent for path in (runs / name / "spec" / BENCH).glob("*/command.log")]
    if len(folders) != 1:
        raise RecordError(f"{name}: {len(folders)} bench folders with a command.log, expected one")
    folder = folders[0]

    # check the netlist that the deck included
    netlist_file = NETLISTS[netlist][1]
    deck = folder / f"{BENCH}.sp"
    if not (folder / netlist_file).is_file() or not deck.is_file():
        raise RecordError(f"{name}: {netlist_file} or {deck.name} is missing in {folder}")
    if not re.search(rf"(?m)^\.include \S*/{re.escape(netlist_file)}$", deck.read_text()):
        raise RecordError(f"{name}: {deck.name} does not include {netlist_file}")

    return figures((folder / "command.log").read_text(), names, name)


def run(job):
    corner, netlist = job
    name = folder_name(corner, netlist)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(RUNS / name)]
    for word in NETLISTS[netlist][0]:
        command += ["--at", word]
    with (RUNS / f"{name}.log").open("w") as stream:
        exit_code = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
    print(f"ran {name}, signoff exit {exit_code}", flush=True)
    return {"corner": corner, "netlist": netlist, "exit": exit_code}


def run_all(workers):
    """Every corner on both netlists, then a check that each run gave its figures."""
    names = [figure for figure, *_ in limits().values()]
    listed = jobs(locked_corners())

    # stamp before the runs, so a tree edited meanwhile is not credited
    RUNS.mkdir(parents=True, exist_ok=True)
    made = stamp(COMMAND)
    print(f"{len(listed)} runs on {workers} workers at {made['commit']}", flush=True)
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(run, listed))
    (RUNS / "manifest.json").write_text(json.dumps({"stamp": made, "runs": results}, indent=1))

    failed = []
    for result in results:
        try:
            read_run(result["corner"], result["netlist"], result["exit"], names)
        except RecordError as error:
            failed.append(str(error))
    for reason in failed:
        print(f"FAILED {reason}", flush=True)
    print(f"{len(results) - len(failed)} of {len(results)} runs gave every figure", flush=True)
    return not failed


def verdict(value, bound, limit):
    met = value >= limit if bound == "min" else value <= limit
    return f"{value:.2f} {'met' if met else 'missed'}"


def spread(values):
    return f"{min(values):+.2f} to {max(values):+.2f} MHz"


def record_text(made, results, rows):
    """The record, from the stamp and (corner, netlist) -> figures."""
    corners = list(dict.fromkeys(corner for corner, _ in results))
    labels = {"extracted": "extracted", extraction.SETTING: "area only"}
    header = ["Corner", "Netlist"] + [f"{ROWS[name]} ({unit})" for name, (_, _, _, unit) in rows.items()]
    lines = [[corner if netlist == "extracted" else "", labels[netlist]]
             + [verdict(results[corner, netlist][figure], bound, limit) for figure, bound, limit, _ in rows.values()]
             for corner in corners for netlist in NETLISTS]
    bounds = [f"{ROWS[name].lower()} {'at least' if bound == 'min' else 'at most'} {limit:g} {unit} ({name})"
              for name, (_, bound, limit, unit) in rows.items()]
    shifts = [spread([results[corner, extraction.SETTING][figure] - results[corner, "extracted"][figure]
                      for corner in corners]) for figure, *_ in rows.values()]
    moves = [f"the {ROWS[name].lower()} by {shift}" for name, shift in zip(rows, shifts)]

    return "\n".join([
        f".. Generated by scripts/mim_area.py from build/mim_check ({COMMAND}); do not edit.",
        "",
        "Sweep without the MIM overlap term",
        "==================================",
        "",
        prose(f"{stamp_sentence(made)} It ran the sweep bench at the {len(corners)} locked corners, once on the "
              "netlist that signoff extracts and once on the area-only netlist, each with one ngspice thread."),
        "",
        prose("Magic's sky130A extraction adds the metal4-over-metal3 overlap term of 84.03 aF/um2 across the "
              "plate of every sky130_fd_pr__cap_mim_m3_1, beside the device, while the kit's MIM model already "
              "holds the whole plate capacitance. A MIM of w x l um therefore carries w*l*0.08403 fF too much "
              "between its two nets. The area-only netlist takes that term off the parasitic "
              "capacitor between each MIM's nets in every cell that Magic extracted, with "
              "syltune.extraction.remove_mim_overlap. Silicon has no such term, so the area-only figures are "
              "the ones to tune against."),
        "",
        "Results",
        "-------",
        "",
        prose(f"The limits are those of {CONFIG}: {', '.join(bounds[:-1])} and {bounds[-1]}. Each figure is "
              "followed by whether it meets its limit."),
        "",
        table(header, lines),
        "",
        prose(f"Over the corners, taking the term off moves {', '.join(moves[:-1])} and {moves[-1]}."),
        "",
        "Running one corner",
        "------------------",
        "",
        prose("To run the sweep on the area-only netlist at one corner, add ``--at mim=area_only`` to ``signoff "
              "sim signoff/syltune.toml sweep``. The bench refuses any other value of the setting. The run folder "
              f"then keeps the corrected netlist as {NETLISTS[extraction.SETTING][1]} beside the cells.spice that "
              "signoff handed over, and the deck includes the corrected one. The correction refuses a MIM whose "
              "nets have no parasitic capacitor between them, or one smaller than the term, rather than "
              "simulate a netlist that it could not correct."),
        "",
    ])


def write_record():
    path = RUNS / "manifest.json"
    if not path.is_file():
        raise RecordError(f"{path} is missing: run {COMMAND}")
    manifest = json.loads(path.read_text())
    rows = limits()
    names = [figure for figure, *_ in rows.values()]

    # every locked corner on both netlists, each with every figure
    wanted = set(jobs(locked_corners()))
    listed = {(result["corner"], result["netlist"]): result["exit"] for result in manifest["runs"]}
    if set(listed) != wanted:
        raise RecordError(f"the runs in {path} are not every locked corner on both netlists")
    results = {}
    for corner, netlist in jobs(locked_corners()):
        results[corner, netlist] = read_run(corner, netlist, listed[corner, netlist], names)
        print(f"read {folder_name(corner, netlist)}", flush=True)

    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(record_text(manifest["stamp"], results, rows))
    print(f"wrote {RECORD.relative_to(ROOT)}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=("run", "record"))
    parser.add_argument("--jobs", type=int, default=3, help="runs at once, one ngspice thread each")
    options = parser.parse_args()
    try:
        if options.step == "run":
            sys.exit(0 if run_all(options.jobs) else 1)
        write_record()
    except (RecordError, CornerError) as error:
        sys.exit(f"mim_area: {error}")


if __name__ == "__main__":
    main()
