# Syltune long records on the model

import argparse
import math
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from syltune import characterise, corners, measure, sim, tester, trim
from syltune.corners import Corner, CornerError
from syltune.report import progress, prose, table
from syltune.spicedata import SpiceDataError, read_wrdata

ROOT = Path(__file__).resolve().parents[2]
MODEL_SOURCE = ROOT / "model" / "syltune_lna.va"
CONFIG = ROOT / "corners" / "records.toml"
RUNS = ROOT / "build" / "records"
RECORDS = ROOT / "doc" / "records"
TYPICAL = "tt_027C_1v80"

# Four of the locked corners. The Makefile's RECORD_CORNERS makes no model run
# at ss_085C_1v62_rchigh, so the records leave it out.
CORNERS = ("tt_027C_1v80", "ss_085C_1v62_rclow", "ss_n40C_1v62_rchigh", "ff_n40C_1v98_rchigh")

LIMIT_MHZ = 8.0
COARSE_STEP_MHZ = 0.25
FINE_STEP_MHZ = 0.01
FINE_SPAN_MHZ = 1.0
TESTER_SWEEP = (*trim.WINDOW_MHZ, tester.STEP_MHZ)
CORNER_SWEEP = (*trim.WINDOW_MHZ, COARSE_STEP_MHZ)


class RecordError(RuntimeError):
    pass


# Parameter files

def instance_parameters(source=MODEL_SOURCE):
    """Names of the model's instance parameters, in the order of the Verilog-A."""
    try:
        text = Path(source).read_text()
    except FileNotFoundError:
        raise RecordError(f"{source}: model source not found") from None
    names = re.findall(r'\(\*\s*type\s*=\s*"instance"\s*\*\)\s*parameter\s+real\s+(\w+)', text)
    if not names:
        raise RecordError(f"{source}: no instance parameters found")
    return names


def read_parameters(path, names):
    """Instance parameters from a model bench's model_parameters.txt; every name of the model must be there once."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise RecordError(f"{path}: model parameter file not found (run the model bench at this corner)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: model parameter file cannot be read ({error})") from None

    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("*"):
            continue
        found = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not found:
            raise RecordError(f"{path}: line {number} is not 'name = value': {line.strip()!r}")
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}: line {number} gives {name} the value {text!r}, not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: line {number} gives {name} the value {text}")
        if name in values:
            raise RecordError(f"{path}: line {number} gives {name} a second time")
        values[name] = value

    missing = [name for name in names if name not in values]
    unknown = [name for name in values if name not in names]
    if missing:
        raise RecordError(f"{path}: {len(missing)} model parameters missing ({', '.join(missing[:5])}"
                          f"{', ...' if len(missing) > 5 else ''})")
    if unknown:
        raise RecordError(f"{path}: {', '.join(unknown)} not instance parameters of {MODEL_SOURCE.name}")
    return {name: values[name] for name in names}


def load_corners(config=CONFIG):
    return corners.load_corners(config)


def tester_point(name):
    """The corner's process and passives at the tester's 27 C and 1.80 V."""
    point, count = re.subn(r"_n?\d+C_\dv\d\d", "_027C_1v80", name)
    if count != 1:
        raise RecordError(f"corner name {name} does not hold a temperature and a supply")
    return point


@dataclass(frozen=True)
class ModelRun:
    corner: Corner
    folder: Path
    params: dict
    date: str
    commit: str
    gain_error_db: float
    freq_error_mhz: float


def run_stamp(folder, path):
    """Date of a run's output file and the commit that its folder's commit.txt names."""
    date = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    stamp = folder / "commit.txt"
    return date, stamp.read_text().strip() if stamp.is_file() else "not stamped"


def model_run(corner, names, runs=RUNS):
    """Parameters of the model bench's run at one corner, with what names the run."""
    folder = runs / f"model_{corner.name}"
    bench = folder / "spec" / "model" / corner.name
    path = bench / "model_parameters.txt"
    params = read_parameters(path, names)
    try:
        log = (bench / "command.log").read_text()
        figures = sim.printed(log, ["peak_gain_error_db", "peak_freq_error_mhz"])
    except FileNotFoundError:
        raise RecordError(f"{bench}/command.log is missing, so the model bench's run cannot be named") from None
    except sim.SimulationError as error:
        raise RecordError(f"{bench}/command.log: the model bench did not finish ({error})") from None
    header = bench / "header.spice"
    if not header.is_file():
        raise RecordError(f"{header} is missing, so the corner of the model bench's run is unknown")
    text = header.read_text()
    temps = re.findall(r"(?m)^\.temp\s+(\S+)\s*$", text)
    supplies = re.findall(r"(?m)^\.param\s+vdd\s*=\s*(\S+)\s*$", text)
    if [float(value) for value in temps] != [corner.temp] or [float(value) for value in supplies] != [corner.vdd]:
        raise RecordError(f"{header}: run at .temp {temps} and vdd {supplies}, not at {corner.name}")
    date, commit = run_stamp(folder, path)
    return ModelRun(corner, folder, params, date, commit, figures["peak_gain_error_db"],
                    figures["peak_freq_error_mhz"])


# Decks and runs

def model_deck(title, corner, body, control):
    """A deck of the model on the board, with no kit models: the corner's temperature and supply only."""
    if not sim.MODEL.is_file():
        raise RecordError(f"{sim.MODEL} is missing: run make model")
    return f"""* {title}
.temp {corner.temp:g}
.param vdd={corner.vdd:g}
{body}
.control
pre_osdi {sim.MODEL}
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def run_deck(folder, name, text):
    """Run one deck in its folder with the project's .spiceinit; any ngspice fault raises."""
    return sim.run_in(folder, name, text, own_init=True)


def gain_sweeps(folder, name, corner, params, windows):
    """AC gain of the model at each code over its own window (code -> (start, stop, step) in MHz)."""
    control = []
    for code, window in windows.items():
        control += [f"alterparam code={code}", "reset", sim.ac_line(*window), f"wrdata {name}_code{code}.txt v(out)",
                    "destroy all"]
    body = ".param code=0\n" + sim.testbench("{code}", model=params)
    run_deck(folder, name, model_deck(f"{name}: model gain at {corner.name}", corner, body, "\n".join(control)))
    sweeps = {}
    for code in windows:
        record = read_wrdata(folder / f"{name}_code{code}.txt")
        sweeps[code] = (record["frequency"] / 1e6, 20 * np.log10(np.abs(record["v(out)"])))
    return sweeps


def code_peaks(folder, name, corner, params, codes):
    """Gain peak of each code: a 0.25 MHz sweep over the tester's window, then 0.01 MHz within 1 MHz of its peak."""
    coarse = gain_sweeps(folder, f"{name}_coarse", corner, params, {code: CORNER_SWEEP for code in codes})
    first = {code: measure.gain_peak(*sweep)[0] for code, sweep in coarse.items()}
    windows = {code: (round(peak, 2) - FINE_SPAN_MHZ, round(peak, 2) + FINE_SPAN_MHZ, FINE_STEP_MHZ)
               for code, peak in first.items()}
    fine = gain_sweeps(folder, f"{name}_fine", corner, params, windows)
    peaks = {code: measure.gain_peak(*sweep) for code, sweep in fine.items()}
    for code, (peak, _) in peaks.items():
        if abs(peak - first[code]) > 0.05:
            raise RecordError(f"{name}: code {code} peaks at {peak:.3f} MHz on the fine grid, "
                              f"{first[code]:.3f} MHz on the coarse one")
    return peaks


@dataclass(frozen=True)
class Outcome:
    target: float
    code: int | None
    peak_mhz: float | None
    reason: str = ""

    @property
    def error_mhz(self):
        return None if self.peak_mhz is None else self.peak_mhz - self.target

    @property
    def missed(self):
        return self.peak_mhz is None or abs(self.error_mhz) > LIMIT_MHZ


def trim_outcomes(folder, name, corner, tester_corner, params, tester_params, targets):
    """The production procedure on the model: tester sweep and pick at the tester point, peak at the corner."""
    codes = tester.TESTER_CODES
    sweep = gain_sweeps(folder, f"{name}_tester", tester_corner, tester_params, {code: TESTER_SWEEP for code in codes})
    picks, refusals = {}, {}
    for target in targets:
        try:
            picks[target] = trim.pick_code(sweep, target).code
        except trim.TrimError as error:
            refusals[target] = f"refused: {error}"
    peaks = code_peaks(folder, name, corner, params, sorted(set(picks.values()))) if picks else {}
    outcomes = []
    for target in targets:
        if target in refusals:
            outcomes.append(Outcome(target, None, None, refusals[target]))
        else:
            outcomes.append(Outcome(target, picks[target], peaks[picks[target]][0]))
    return outcomes


# Selection

def largest(values):
    """Key and value of the largest magnitude in a mapping; the first key in order wins a tie."""
    if not values:
        raise RecordError("no values to pick the largest from")
    chosen = None
    for key, value in values.items():
        if value is None or not math.isfinite(value):
            raise RecordError(f"value of {key!r} is {value}")
        if chosen is None or abs(value) > abs(values[chosen]):
            chosen = key
    return chosen, values[chosen]


def typical(values):
    """Median magnitude of a collection of figures."""
    magnitudes = [abs(value) for value in values]
    if not magnitudes:
        raise RecordError("no values to take the median of")
    if not all(math.isfinite(value) for value in magnitudes):
        raise RecordError("values hold non-finite figures")
    return statistics.median(magnitudes)


# Result files

def runs_table(runs):
    rows = [(run.corner.name, f"``{run.folder.relative_to(ROOT)}``", run.date, run.commit,
             f"{run.gain_error_db:.3f}", f"{run.freq_error_mhz:.3f}") for run in runs]
    return table(("corner", "run folder", "parameters written", "commit", "gain error (dB)", "peak error (MHz)"),
                 rows)


def runs_text(runs):
    return prose("""The model's parameters came from these runs of the model bench, each made by ``signoff sim
corners/records.toml model --corner NAME --samples 0 --out build/records/model_NAME``. The last two columns are
the bench's own comparison of the model with the extracted transistors over all 16 codes (the largest difference
of peak gain and of peak frequency).""") + "\n\n" + runs_table(runs)


def write_record(name, title, sections):
    RECORDS.mkdir(parents=True, exist_ok=True)
    path = RECORDS / f"{name}.rst"
    text = f"{title}\n{'=' * len(title)}\n\n" + "\n\n".join(section.strip() for section in sections) + "\n"
    path.write_text(text)
    progress(f"wrote {path.relative_to(ROOT)}")
    return path


def mhz(value):
    return "none" if value is None or not math.isfinite(value) else f"{value:+.2f}"


def parallel(function, items, jobs):
    if jobs <= 1:
        return [function(item) for item in items]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(function, items))


# Command line

def parser(script, description, corner_option=True):
    """Options that every record takes: ngspice runs at once, the decks' folder and the corners."""
    parser = argparse.ArgumentParser(prog=script, description=description)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--work", type=Path, default=RUNS / "work", help="folder for the decks")
    if corner_option:
        parser.add_argument("--corner", action="append", choices=CORNERS, help="a locked corner (repeatable)")
    return parser


def parse(parser, argv=None):
    arguments = parser.parse_args(argv)
    arguments.work = arguments.work.resolve()
    arguments.command = f"python3 scripts/{parser.prog} " + " ".join(argv if argv is not None else sys.argv[1:])
    return arguments


def run(record, arguments, script):
    """Make one record; a fault of the runs or of their files is reported and gives exit code 2."""
    try:
        return record(arguments)
    except (RecordError, CornerError, sim.SimulationError, measure.MeasurementError, trim.TrimError, SpiceDataError,
            characterise.CharacterisationError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 2
