# Trim record on the model

import math
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from syltune import records, tester, trim  # noqa: E402
from syltune.records import (COARSE_STEP_MHZ, CORNERS, FINE_SPAN_MHZ, FINE_STEP_MHZ, LIMIT_MHZ,  # noqa: E402
                             instance_parameters, largest, load_corners, mhz, model_run, parallel, progress,
                             runs_text, tester_point, trim_outcomes, typical, write_record)
from syltune.report import prose, stamp, stamp_sentence, table  # noqa: E402

TARGETS_MHZ = tuple(range(285, 346))


@dataclass(frozen=True)
class Summary:
    largest_target: float
    largest_code: int
    largest_mhz: float
    typical_mhz: float
    misses: list


def summarise(outcomes):
    """Largest and median peak error over outcomes that reached a peak, and every miss."""
    reached = {outcome.target: outcome.error_mhz for outcome in outcomes if outcome.peak_mhz is not None}
    misses = [outcome for outcome in outcomes if outcome.missed]
    if not reached:
        return Summary(math.nan, -1, math.nan, math.nan, misses)
    target, error = largest(reached)
    code = next(outcome.code for outcome in outcomes if outcome.target == target)
    return Summary(target, code, error, typical(reached.values()), misses)


def record_trim(arguments):
    names = instance_parameters()
    corners = load_corners()
    work = arguments.work / "trim"
    shutil.rmtree(work, ignore_errors=True)

    def one(name):
        corner = corners[name]
        tester_corner = corners[tester_point(name)]
        run, tester_run = model_run(corner, names), model_run(tester_corner, names)
        progress(f"{name}: tester sweep at {tester_corner.name}, picks for {len(TARGETS_MHZ)} targets")
        outcomes = trim_outcomes(work / name, "trim", corner, tester_corner, run.params, tester_run.params,
                                 TARGETS_MHZ)
        return name, outcomes, [run, tester_run]

    results = parallel(one, arguments.corner or CORNERS, arguments.jobs)
    rows, miss_rows, used = [], [], {}
    for name, outcomes, runs in results:
        used.update((run.corner.name, run) for run in runs)
        summary = summarise(outcomes)
        codes = sorted({outcome.code for outcome in outcomes if outcome.code is not None})
        print(f"{name}: largest {mhz(summary.largest_mhz)} MHz at {summary.largest_target:g} MHz (code "
              f"{summary.largest_code}), median {summary.typical_mhz:.2f} MHz, {len(summary.misses)} misses")
        rows.append((name, f"{summary.largest_mhz:+.2f}", f"{summary.largest_target:g}", summary.largest_code,
                     f"{summary.typical_mhz:.2f}", len(summary.misses), f"{codes[0]} to {codes[-1]}" if codes else "none"))
        miss_rows += [(name, f"{outcome.target:g}", "none" if outcome.code is None else outcome.code,
                       mhz(outcome.error_mhz), outcome.reason or f"over {LIMIT_MHZ:g} MHz") for outcome in summary.misses]
    misses = len(miss_rows)
    print(f"misses = {misses}")

    sections = [
        prose(f"""The production procedure (``pick_code`` in python/syltune/trim.py) was fed the tester's sweep of the
model, codes {', '.join(map(str, tester.TESTER_CODES[:-1]))} and {tester.TESTER_CODES[-1]} from
{trim.WINDOW_MHZ[0]:g} to {trim.WINDOW_MHZ[1]:g} MHz in {tester.STEP_MHZ:g} MHz steps, at each corner's tester point, which has the corner's process and passives at
27 C and 1.80 V. It picked a code for every MHz from {TARGETS_MHZ[0]} to {TARGETS_MHZ[-1]} MHz. Each picked
code was then simulated on the model at the corner's own temperature and supply, and its gain peak was found on a
{COARSE_STEP_MHZ:g} MHz sweep and then on a {FINE_STEP_MHZ:g} MHz sweep within {FINE_SPAN_MHZ:g} MHz of it. The
peak error is the peak less the target, and the specification allows {LIMIT_MHZ:g} MHz either way. Targets
that pick the same code share one simulation of it."""),
        prose(stamp_sentence(stamp(arguments.command))),
        table(("corner", "largest (MHz)", "at target (MHz)", "code", "median (MHz)", "misses", "codes picked"), rows),
        "No target missed the limit." if not miss_rows else
        "Misses:\n\n" + table(("corner", "target (MHz)", "code", "error (MHz)", "reason"), miss_rows),
        runs_text([used[name] for name in sorted(used)]),
    ]
    write_record("trim", "Trim against every MHz, model", sections)
    return 1 if misses else 0


def main(argv=None):
    parser = records.parser("records_trim.py", "Trim against every MHz at the locked corners, on the model.")
    return records.run(record_trim, records.parse(parser, argv), "records_trim.py")


if __name__ == "__main__":
    sys.exit(main())
