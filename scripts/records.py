# Long records on the Verilog-A model

import argparse
import math
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from syltune import characterise, measure, sim, tester, trim  # noqa: E402
from syltune.report import prose, stamp, stamp_sentence, table  # noqa: E402
from syltune.spicedata import SpiceDataError, read_wrdata  # noqa: E402

MODEL_SOURCE = ROOT / "model" / "syltune_lna.va"
CONFIG = ROOT / "corners" / "records.toml"
RUNS = ROOT / "build" / "records"
RECORDS = ROOT / "doc" / "records"
LOCKED = ("tt_027C_1v80", "ss_085C_1v62_rclow", "ss_n40C_1v62_rchigh", "ff_n40C_1v98_rchigh")
TYPICAL = "tt_027C_1v80"

LIMIT_MHZ = 8.0
TRIM_TARGETS_MHZ = tuple(range(285, 346))
SPREAD_TARGETS_MHZ = tuple(range(285, 346, 5))
COARSE_STEP_MHZ = 0.25
FINE_STEP_MHZ = 0.01
FINE_SPAN_MHZ = 1.0
TESTER_SWEEP = (*trim.WINDOW_MHZ, tester.STEP_MHZ)
CORNER_SWEEP = (*trim.WINDOW_MHZ, COARSE_STEP_MHZ)

# kit sigmas, from $PDK_ROOT/sky130A/libs.tech/combined/continuous
MIM_MISMATCH = 4.7e-3  # sw_mm_cmim
MIM_PROCESS = 0.027  # sw_cap_mim_ca
MIM_GROWTH_UM = 0.15  # sw_cap_mim_dw
VTH_MISMATCH = 3.356e-3  # sw_mm_vth0_sky130_fd_pr__nfet_01v8
VTH_PROCESS = 0.006  # sw_vth0_sky130_fd_pr__nfet_01v8_mc
POLY_CD_PROCESS = 1.5e-9  # sw_polycd
LINT = 1.1932e-8  # nfet_01v8 bins at l = 0.15 um
JUNCTION_PROCESS = 0.025  # sw_nsd_pw_cj

# The kit's nfet_01v8 holds its gate capacitance fixed (toxe and dlc are numbers,
# and the deltox line is a comment), so the core's capacitance gets the junction
# sigma over the whole matrix, which overstates the gate's part.
CORE_CAPACITANCE = 0.025

SPREAD_SAMPLES = 200
SPREAD_SEED = 20261224

# compression ladder and its refinement, in available dBm
REFERENCE_DBM = -40.0
LADDER_DBM = tuple(np.arange(-30.0, 0.5, 2.0))
REFINE_STEPS = 8
LINEAR_DB = 0.1
TONE_GRID_MHZ = 0.5
SINGLE_SETTLE_US = 2.0
SINGLE_RECORD_US = 2.0
SAMPLES_PER_CYCLE = 64

# two tones, as benches/iip3.py
TONE_SPACING_MHZ = 2.0
TWO_TONE_DBM = (-40.0, -35.0)
TWO_TONE_SETTLE_US = 4.0
TWO_TONE_RECORD_US = 2.0
SETTLED_PCT_PER_US = 0.2
SLOPE_RANGE = (2.5, 3.5)

# The model's IM3 products at these levels lie near -85 dBc, where ngspice's
# default tolerances move them by several dB, so each two-tone run is made
# twice and an IIP3 stands only where both agree.
SOLVER_SETTINGS = {"default": "", "tight": "reltol=1e-6 vntol=1e-10 abstol=1e-15"}
AGREEMENT_DB = 1.0
FLOOR_MARGIN_DB = 40.0


class RecordError(RuntimeError):
    pass


def progress(message):
    print(f"-- {message}", flush=True)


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


@dataclass(frozen=True)
class Corner:
    name: str
    temp: float
    vdd: float


def load_corners(config=CONFIG):
    """Corners of a configuration and of the ones it includes, by name."""
    corners = {}
    path = Path(config)
    seen = set()
    while path is not None:
        if path in seen:
            raise RecordError(f"{path}: included twice")
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except FileNotFoundError:
            raise RecordError(f"{path}: configuration not found") from None
        except tomllib.TOMLDecodeError as error:
            raise RecordError(f"{path}: {error}") from None
        for entry in data.get("corner", []):
            corners.setdefault(entry["name"], Corner(entry["name"], float(entry["temp"]), float(entry["vdd"])))
        path = ROOT / data["include"] if "include" in data else None
    return corners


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
    stamp = folder / "commit.txt"
    commit = stamp.read_text().strip() if stamp.is_file() else "not stamped"
    date = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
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


def ac_line(start_mhz, stop_mhz, step_mhz):
    points = int(round((stop_mhz - start_mhz) / step_mhz)) + 1
    return f"ac lin {points} {start_mhz:.6f}e6 {stop_mhz:.6f}e6"


def gain_sweeps(folder, name, corner, params, windows):
    """AC gain of the model at each code over its own window (code -> (start, stop, step) in MHz)."""
    control = []
    for code, window in windows.items():
        control += [f"alterparam code={code}", "reset", ac_line(*window), f"wrdata {name}_code{code}.txt v(out)",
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


# Spread of process points

VARIATIONS = ("mim", "junction", "core", "vth", "polycd", "vth_m1", "vth_m3",
              *(f"{bank}_{part}" for bank in ("gs", "d") for part in ("c0", "cbit0", "cbit1", "cbit2", "cbit3")))


def instance_size(path, name):
    """w and l (um) of one instance line in a subcircuit file."""
    text = Path(path).read_text()
    found = re.search(rf"(?im)^{re.escape(name)}\s.*?\bw\s*=\s*([\d.]+)\s+l\s*=\s*([\d.]+)", text)
    if not found:
        raise RecordError(f"{path}: no w and l on {name}")
    return float(found.group(1)), float(found.group(2))


def vth_weight(width, length):
    """The kit's geometry factor on nfet_01v8's threshold shift (delvto over swx_vth)."""
    return (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)


def mim_sigma(width, length):
    return MIM_MISMATCH / math.sqrt((width + MIM_GROWTH_UM) * (length + MIM_GROWTH_UM))


@dataclass(frozen=True)
class Sizes:
    fixed: dict
    unit: dict
    m1: tuple
    m3: tuple

    @classmethod
    def from_netlists(cls):
        spice = ROOT / "spice"
        banks = {"gs": spice / "syltune_gsbank.spice", "d": spice / "syltune_dbank.spice"}
        return cls({bank: instance_size(path, "XCF") for bank, path in banks.items()},
                   {bank: instance_size(path, "XC0A") for bank, path in banks.items()},
                   instance_size(spice / "syltune_core.spice", "XM1"),
                   instance_size(spice / "syltune_bias.spice", "XM3"))


def perturb(params, draw, sizes):
    """One process point: kit sigmas on the banks, the core and the drain law, for one draw of standard normals."""
    out = dict(params)

    # bank branches: MIM area, unit mismatch, switch junctions
    mim = 1 + MIM_PROCESS * draw["mim"]
    for bank in ("gs", "d"):
        out[f"{bank}_c0"] *= mim * (1 + mim_sigma(*sizes.fixed[bank]) * draw[f"{bank}_c0"])
        for bit in range(4):
            sigma = mim_sigma(*sizes.unit[bank]) / math.sqrt(2**bit)
            out[f"{bank}_cbit{bit}"] *= mim * (1 + sigma * draw[f"{bank}_cbit{bit}"])
    junction = 1 + JUNCTION_PROCESS * draw["junction"]
    for branch in ("gv", "sv"):
        for part in ("c0", "cbit0", "cbit1", "cbit2", "cbit3"):
            out[f"{branch}_{part}"] *= junction

    # core capacitance matrix
    core = 1 + CORE_CAPACITANCE * draw["core"]
    for name in params:
        if re.fullmatch(r"c_[rgsoc]{2}", name):
            out[name] *= core

    # drain law: beta follows the effective length, vth the threshold shift
    width, length = sizes.m1
    effective = length * 1e-6 - 2 * LINT
    out["beta"] = params["beta"] * effective / (effective + 2 * POLY_CD_PROCESS * draw["polycd"])
    shift = VTH_PROCESS * draw["vth"]
    out["vth"] = params["vth"] + vth_weight(width, length) * (shift + VTH_MISMATCH / math.sqrt(width * length)
                                                              * draw["vth_m1"])
    mirror_width, mirror_length = sizes.m3
    mirror_vth = params["vth"] + vth_weight(mirror_width, mirror_length) * (
        shift + VTH_MISMATCH / math.sqrt(mirror_width * mirror_length) * draw["vth_m3"])

    # Move the gate bias to where the mirror, with the same process and its own
    # threshold, carries the characterised current again.
    current = float(characterise.drain_current(params, params["viref0"], params["vds0"]))
    mirror = dict(out, vth=mirror_vth)
    gap = lambda vgs: float(characterise.drain_current(mirror, vgs, params["vds0"])) - current
    out["viref0"] = brentq(gap, params["viref0"] - 0.3, params["viref0"] + 0.3, xtol=1e-9)
    return out


def draws(samples, seed):
    generator = np.random.default_rng(seed)
    return [dict(zip(VARIATIONS, generator.standard_normal(len(VARIATIONS)))) for _ in range(samples)]


# Linearity

def one_db_point(levels_dbm, gains_db, reference_db):
    """Available input power where the gain first falls 1 dB under the reference, interpolated between levels."""
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.shape != gains.shape or levels.ndim != 1 or levels.size < 2:
        raise RecordError(f"{levels.size} levels and {gains.size} gains, at least two pairs needed")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains)) and math.isfinite(reference_db)):
        raise RecordError("levels or gains hold non-finite values")
    order = np.argsort(levels)
    levels, drops = levels[order], reference_db - gains[order]
    if np.any(np.diff(levels) <= 0):
        raise RecordError("a level is given twice")
    if drops[0] >= 1.0:
        raise RecordError(f"the gain is already 1 dB down at the lowest level ({levels[0]:g} dBm)")
    crossed = np.flatnonzero(drops >= 1.0)
    if crossed.size == 0:
        raise RecordError(f"the gain falls {drops.max():.3f} dB at most up to {levels[-1]:g} dBm, never 1 dB")
    above = int(crossed[0])
    below = above - 1
    fraction = (1.0 - drops[below]) / (drops[above] - drops[below])
    return float(levels[below] + fraction * (levels[above] - levels[below]))


def compression_search(gain_at, reference_dbm=REFERENCE_DBM, ladder_dbm=LADDER_DBM, refine_steps=REFINE_STEPS):
    """Input 1 dB point: a ladder of levels, then a finer one inside the step where the gain crosses 1 dB.

    gain_at takes a list of levels (dBm) and returns their gains (dB); it is called twice.
    """
    levels = [reference_dbm, *ladder_dbm]
    gains = list(gain_at(levels))
    if len(gains) != len(levels):
        raise RecordError(f"{len(gains)} gains for {len(levels)} levels")
    reference = gains[0]
    if abs(gains[1] - reference) > LINEAR_DB:
        raise RecordError(f"gain at {levels[1]:g} dBm differs from {reference_dbm:g} dBm by "
                          f"{gains[1] - reference:.3f} dB, so the ladder does not start in the linear range")
    coarse = one_db_point(levels[1:], gains[1:], reference)
    above = next(index for index, level in enumerate(levels) if index > 0 and level > coarse)
    low, high = levels[above - 1], levels[above]
    inner = list(np.linspace(low, high, refine_steps + 1)[1:-1])
    inner_gains = list(gain_at(inner))
    if len(inner_gains) != len(inner):
        raise RecordError(f"{len(inner_gains)} gains for {len(inner)} levels")
    point = one_db_point([low, *inner, high], [gains[above - 1], *inner_gains, gains[above]], reference)
    return point, reference


def settled(tones, earlier, span_us, label):
    drift = 100.0 * abs(tones - earlier) / tones / span_us
    if drift > SETTLED_PCT_PER_US:
        raise RecordError(f"{label}: output not settled, {drift:.4f}% change per us, {SETTLED_PCT_PER_US}% allowed")
    return drift


def single_tone_gain(time, emf, out, freq, start, stop, label):
    """Gain (dB) of the fundamental from EMF to output in start..stop, after a settling check on the span before."""
    earlier = measure.tone_amplitude(time, out, freq, max(2 * start - stop, time[0]), start)
    tone = measure.tone_amplitude(time, out, freq, start, stop)
    settled(tone, earlier, 1e6 * (stop - start), label)
    source = measure.tone_amplitude(time, emf, freq, start, stop)
    return 20.0 * math.log10(tone / source)


def two_tone_level(time, emf, out, low, high, start, stop, label):
    """Available power a tone, the output tones, IIP3, and the IM3 products' margin (dB) over the fit's own floor.

    The source holds no IM3, so what the fit finds there is its floor. An unsettled output raises.
    """
    tones = measure.two_tone(time, out, low, high, start, stop)
    earlier = measure.two_tone(time, out, low, high, start - (stop - start), start)
    source = measure.two_tone(time, emf, low, high, start, stop)
    settled(tones.tone1, earlier.tone1, 1e6 * (stop - start), label)
    floor = max(source.im3_lower, source.im3_upper) / min(source.tone1, source.tone2)
    products = min(tones.im3_lower, tones.im3_upper) / max(tones.tone1, tones.tone2)
    available = measure.available_power_dbm((source.tone1 + source.tone2) / 2)
    iip3 = measure.iip3_dbm(available, [tones.tone1, tones.tone2], [tones.im3_lower, tones.im3_upper])
    return available, tones, iip3, 20.0 * math.log10(products / floor)


def im3_slopes(low, high):
    """Rise of the lower and upper IM3 products in dB per dB between two levels of two_tone_level."""
    (low_dbm, low_tones, *_), (high_dbm, high_tones, *_) = low, high
    rise = high_dbm - low_dbm
    if not rise > 0:
        raise RecordError(f"levels {low_dbm:g} and {high_dbm:g} dBm do not rise")
    return tuple(20.0 * math.log10(getattr(high_tones, side) / getattr(low_tones, side)) / rise
                 for side in ("im3_lower", "im3_upper"))


@dataclass(frozen=True)
class Intercept:
    iip3_dbm: float
    slopes: tuple
    im3_dbc: float
    floor_margin_db: float


def resolved_iip3(runs, agreement_db=AGREEMENT_DB):
    """IIP3 that every solver setting agrees on, or None and the reason.

    Each run must hold its IM3 products 40 dB over the fit's floor and put both slopes between 2.5 and 3.5,
    and the IIP3s must lie within agreement_db; the lowest is returned.
    """
    if not runs:
        raise RecordError("no two-tone runs to judge")
    for setting, run in runs.items():
        if run.floor_margin_db < FLOOR_MARGIN_DB:
            return None, f"IM3 only {run.floor_margin_db:.1f} dB over the fit's floor with {setting} tolerances"
        outside = [slope for slope in run.slopes if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]]
        if outside:
            return None, f"IM3 slope {outside[0]:.2f} with {setting} tolerances"
    values = [run.iip3_dbm for run in runs.values()]
    if max(values) - min(values) > agreement_db:
        return None, f"IIP3 moves {max(values) - min(values):.2f} dB with the solver's tolerances"
    return min(values), ""


def tone_centre(peak_mhz):
    return TONE_GRID_MHZ * round(peak_mhz / TONE_GRID_MHZ)


def compression_levels(folder, name, corner, params, code, freq_mhz, levels):
    """Single-tone gains (dB) at a list of levels in one deck."""
    freq = freq_mhz * 1e6
    step = 1.0 / (SAMPLES_PER_CYCLE * freq)
    start = SINGLE_SETTLE_US * 1e-6
    stop = start + SINGLE_RECORD_US * 1e-6
    saved = start - min(SINGLE_RECORD_US, SINGLE_SETTLE_US / 2) * 1e-6 - 2 * step
    stimulus = f"VEMF emf 0 dc 0 sin(0 {{amp}} {freq:.6e})"
    body = f".param amp={measure.emf_peak_for_dbm(levels[0]):.6e}\n" + sim.testbench(code, stimulus=stimulus,
                                                                                      model=params)
    control = []
    for index, level in enumerate(levels):
        control += [f"alterparam amp={measure.emf_peak_for_dbm(level):.6e}", "reset", "save v(emf) v(out)",
                    f"tran {step:.4e} {stop:.4e} {saved:.4e} {step:.4e}", f"wrdata {name}_{index}.txt v(emf) v(out)",
                    "destroy all"]
    run_deck(folder, name, model_deck(f"{name}: one tone at {freq_mhz:g} MHz, code {code}", corner, body,
                                      "\n".join(control)))
    gains = []
    for index, level in enumerate(levels):
        path = folder / f"{name}_{index}.txt"
        record = read_wrdata(path)
        gains.append(single_tone_gain(record["time"], record["v(emf)"], record["v(out)"], freq, start, stop,
                                      f"{name} at {level:g} dBm"))
        path.unlink()
    return gains


def two_tone_run(folder, name, corner, params, code, centre_mhz, options=""):
    """Two tones at both levels in one deck: IIP3 at the lower level, the IM3 slopes and the IM3 in dBc there."""
    low, high = ((centre_mhz - TONE_SPACING_MHZ / 2) * 1e6, (centre_mhz + TONE_SPACING_MHZ / 2) * 1e6)
    step = 1.0 / (SAMPLES_PER_CYCLE * (2 * high - low))
    start = TWO_TONE_SETTLE_US * 1e-6
    stop = start + TWO_TONE_RECORD_US * 1e-6
    saved = start - (stop - start) - 2 * step
    stimulus = f"VEMF1 emf emf_mid dc 0 sin(0 {{amp}} {low:.6e})\nVEMF2 emf_mid 0 dc 0 sin(0 {{amp}} {high:.6e})"
    body = f".param amp={measure.emf_peak_for_dbm(TWO_TONE_DBM[0]):.6e}\n" + sim.testbench(code, stimulus=stimulus,
                                                                                           model=params)
    if options:
        body += f"\n.option {options}\n"
    control = []
    for index, level in enumerate(TWO_TONE_DBM):
        control += [f"alterparam amp={measure.emf_peak_for_dbm(level):.6e}", "reset", "save v(emf) v(out)",
                    f"tran {step:.4e} {stop:.4e} {saved:.4e} {step:.4e}", f"wrdata {name}_{index}.txt v(emf) v(out)",
                    "destroy all"]
    run_deck(folder, name, model_deck(f"{name}: two tones about {centre_mhz:g} MHz, code {code}", corner, body,
                                      "\n".join(control)))
    levels = []
    for index, level in enumerate(TWO_TONE_DBM):
        path = folder / f"{name}_{index}.txt"
        record = read_wrdata(path)
        levels.append(two_tone_level(record["time"], record["v(emf)"], record["v(out)"], low, high, start, stop,
                                     f"{name} at {level:g} dBm"))
        path.unlink()
    _, tones, iip3, _ = levels[0]
    im3 = 20.0 * math.log10(max(tones.im3_lower, tones.im3_upper) / min(tones.tone1, tones.tone2))
    return Intercept(iip3, im3_slopes(*levels), im3, min(level[3] for level in levels))


def two_tone_settings(folder, name, corner, params, code, centre_mhz):
    return {setting: two_tone_run(folder, f"{name}_{setting}", corner, params, code, centre_mhz, options)
            for setting, options in SOLVER_SETTINGS.items()}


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


# Records

def record_trim(arguments):
    names = instance_parameters()
    corners = load_corners()
    work = arguments.work / "trim"
    shutil.rmtree(work, ignore_errors=True)

    def one(name):
        corner = corners[name]
        tester_corner = corners[tester_point(name)]
        run, tester_run = model_run(corner, names), model_run(tester_corner, names)
        progress(f"{name}: tester sweep at {tester_corner.name}, picks for {len(TRIM_TARGETS_MHZ)} targets")
        outcomes = trim_outcomes(work / name, "trim", corner, tester_corner, run.params, tester_run.params,
                                 TRIM_TARGETS_MHZ)
        return name, outcomes, [run, tester_run]

    results = parallel(one, arguments.corner or LOCKED, arguments.jobs)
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
27 C and 1.80 V. It picked a code for every MHz from {TRIM_TARGETS_MHZ[0]} to {TRIM_TARGETS_MHZ[-1]} MHz. Each picked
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


def record_spread(arguments):
    names = instance_parameters()
    corners = load_corners()
    sizes = Sizes.from_netlists()
    samples = draws(arguments.samples, arguments.seed)
    work = arguments.work / "spread"
    shutil.rmtree(work, ignore_errors=True)
    rows, by_target, miss_rows, used, currents = [], {}, [], {}, {}

    for name in arguments.corner or LOCKED:
        corner = corners[name]
        tester_corner = corners[tester_point(name)]
        run, tester_run = model_run(corner, names), model_run(tester_corner, names)
        used.update({corner.name: run, tester_corner.name: tester_run})
        base = float(characterise.drain_current(run.params, run.params["viref0"], run.params["vds0"]))
        ratios = []

        def one(index):
            params = perturb(run.params, samples[index], sizes)
            tester_params = perturb(tester_run.params, samples[index], sizes)
            folder = work / name / f"sample{index}"
            outcomes = trim_outcomes(folder, "spread", corner, tester_corner, params, tester_params,
                                     SPREAD_TARGETS_MHZ)
            shutil.rmtree(folder)
            if index % 20 == 0:
                progress(f"{name}: sample {index} of {len(samples)}")
            current = float(characterise.drain_current(params, params["viref0"], params["vds0"]))
            return index, outcomes, current / base

        results = parallel(one, range(len(samples)), arguments.jobs)
        errors, sample_misses = {}, 0
        for index, outcomes, ratio in results:
            ratios.append(ratio)
            missed = [outcome for outcome in outcomes if outcome.missed]
            sample_misses += bool(missed)
            for outcome in outcomes:
                if outcome.peak_mhz is not None:
                    errors[(index, outcome.target)] = (outcome.error_mhz, outcome.code)
            miss_rows += [(name, index, f"{outcome.target:g}", "none" if outcome.code is None else outcome.code,
                           mhz(outcome.error_mhz), outcome.reason or f"over {LIMIT_MHZ:g} MHz") for outcome in missed]
        currents[name] = 100 * float(np.std(ratios))
        (sample, target), value = largest({key: error for key, (error, _) in errors.items()})
        median = typical(error for error, _ in errors.values())
        print(f"{name}: largest {value:+.2f} MHz (sample {sample}, {target:g} MHz, code {errors[(sample, target)][1]}), "
              f"median {median:.2f} MHz, {sample_misses} of {len(samples)} samples miss")
        rows.append((name, f"{value:+.2f}", sample, f"{target:g}", errors[(sample, target)][1], f"{median:.2f}",
                     sample_misses, f"{currents[name]:.2f}"))
        for target in SPREAD_TARGETS_MHZ:
            values = {key: error for key, (error, _) in errors.items() if key[1] == target}
            count = sum(1 for row in miss_rows if row[0] == name and row[2] == f"{target:g}")
            cell = f"{largest(values)[1]:+.2f} / {typical(values.values()):.2f}" if values else "none"
            by_target.setdefault(target, [f"{target:g}"]).append(cell + (f" ({count} missing)" if count else ""))
    misses = len(miss_rows)
    print(f"misses = {misses}")

    sigma = lambda size: 100 * mim_sigma(*size)
    width, length = sizes.m1
    mirror_width, mirror_length = sizes.m3
    effective = length * 1e-6 - 2 * LINT
    variations = table(("varied", "model parameters", "sigma", "source"), [
        ("MIM area capacitance, every MIM together", "gs and d branches, c0 and every bit",
         f"{100 * MIM_PROCESS:g}%", "sw_cap_mim_ca, process"),
        ("MIM mismatch, a unit", "gs_cbitN, d_cbitN",
         f"{sigma(sizes.unit['gs']):.3f}% (gs), {sigma(sizes.unit['d']):.3f}% (d), over the root of the units",
         "sw_mm_cmim, mismatch"),
        ("MIM mismatch, fixed part", "gs_c0, d_c0",
         f"{sigma(sizes.fixed['gs']):.3f}% (gs), {sigma(sizes.fixed['d']):.3f}% (d)", "sw_mm_cmim, mismatch"),
        ("switch junctions", "gv and sv branches", f"{100 * JUNCTION_PROCESS:g}%", "sw_nsd_pw_cj, process"),
        ("core capacitance", "every c_ of the core matrix", f"{100 * CORE_CAPACITANCE:g}%",
         "chosen, see below"),
        ("gate length (poly CD)", "beta, as 1/Leff, with the gate bias moved to hold the mirrored current",
         f"{1e9 * POLY_CD_PROCESS:g} nm a side ({100 * 2 * POLY_CD_PROCESS / effective:.2f}% of Leff)",
         "sw_polycd, process; lint of the bins at 0.15 um"),
        ("threshold, every device together", "vth and the gate bias alike",
         f"{1e3 * VTH_PROCESS:g} mV before the geometry factor", "sw_vth0_sky130_fd_pr__nfet_01v8_mc, process"),
        ("threshold mismatch of M1", "vth",
         f"{1e3 * vth_weight(width, length) * VTH_MISMATCH / math.sqrt(width * length):.2f} mV",
         "sw_mm_vth0_sky130_fd_pr__nfet_01v8, mismatch"),
        ("threshold mismatch of M3", "gate bias",
         f"{1e3 * vth_weight(mirror_width, mirror_length) * VTH_MISMATCH / math.sqrt(mirror_width * mirror_length):.2f} mV",
         "sw_mm_vth0_sky130_fd_pr__nfet_01v8, mismatch"),
    ])
    sections = [
        prose(f"""Each of {len(samples)} process points (numpy seed {arguments.seed}) perturbs the model's parameters at a
corner, and the same draw perturbs the parameters of the corner's tester point. For every point the tester's sweep
was run at the tester point, the production procedure picked a code for every 5 MHz from
{SPREAD_TARGETS_MHZ[0]} to {SPREAD_TARGETS_MHZ[-1]} MHz, and the picked code's gain peak was found at the corner as
in the trim record. A sample misses when any of its targets lies more than {LIMIT_MHZ:g} MHz from its peak or is
refused by the procedure."""),
        prose(stamp_sentence(stamp(arguments.command))),
        table(("corner", "largest (MHz)", "sample", "target (MHz)", "code", "median (MHz)", "samples missing",
               "drain current sigma (%)"), rows),
        "Largest and median error (MHz) by target:\n\n" + table(("target (MHz)", *(arguments.corner or LOCKED)),
                                                                  list(by_target.values())),
        "No sample missed the limit." if not miss_rows else
        "Misses:\n\n" + table(("corner", "sample", "target (MHz)", "code", "error (MHz)", "reason"), miss_rows),
        "Variations\n----------\n\n" + prose(f"""The sigmas come from the SkyWater sky130 model library under $PDK_ROOT/sky130A/libs.tech/combined/continuous:
the Global Matching Monte Carlo driver and the Process Monte Carlo statistics of models_global.spice, the MIM
Capacitor Model of models_capacitors.spice (a unit's mismatch is sw_mm_cmim over the root of its area in um2, with
w and l grown by sw_cap_mim_dw), the Nmos Model of models_fet.spice (the threshold's mismatch is
sw_mm_vth0_sky130_fd_pr__nfet_01v8 over the root of l w, times the delvto geometry factor, and lint is
{1e9 * LINT:.3f} nm less sw_polycd), parameters_cap_nom.spice for sw_cap_mim_dw, and parameters_fet_tt.spice for
sw_polycd and sw_nsd_pw_cj. A process draw is shared by every device in a sample, and a mismatch draw is the
device's own.""") + "\n\n" + variations + "\n\n" + prose(f"""The kit's nfet_01v8 model gives its gate capacitance no statistical part (toxe and dlc are fixed, and the deltox
line of the subcircuit is a comment), and the core's matrix also holds CB and the drain and source junctions. The
whole matrix was therefore scaled by one draw at the junctions' {100 * CORE_CAPACITANCE:g}%, which overstates the
gate's part. The kit's mobility and saturation velocity change only between corners, so beta varies through the
effective length alone. The last column of the first table is the sigma of the model's drain current over the
samples, which the threshold mismatch between M1 and its mirror sets."""),
        runs_text([used[name] for name in sorted(used)]),
    ]
    write_record("spread", "Trim against a spread of process points, model", sections)
    return 1 if misses else 0


def transistor_iip3(folder):
    """Code and IIP3 from a run of benches/iip3.py at typical."""
    log_path = folder / "spec" / "iip3" / TYPICAL / "command.log"
    try:
        log = log_path.read_text()
    except FileNotFoundError:
        raise RecordError(f"{log_path} is missing: run signoff sim signoff/syltune.toml iip3 --corner {TYPICAL} "
                          f"--samples 0 --out {folder.relative_to(ROOT)}") from None
    try:
        figures = sim.printed(log, ["code", "iip3_dbm", "iip3_high_dbm", "im3_slope", "out_tone_mv", "out_im3_mv"])
    except sim.SimulationError as error:
        raise RecordError(f"{log_path}: the IIP3 bench did not finish ({error})") from None
    figures["im3_dbc"] = 20.0 * math.log10(figures["out_im3_mv"] / figures["out_tone_mv"])
    date = datetime.fromtimestamp(log_path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    stamp = folder / "commit.txt"
    return figures, date, stamp.read_text().strip() if stamp.is_file() else "not stamped"


def record_linearity(arguments):
    names = instance_parameters()
    corners = load_corners()
    corner = corners[TYPICAL]
    run = model_run(corner, names)
    work = arguments.work / "linearity"
    shutil.rmtree(work, ignore_errors=True)
    transistors, transistors_date, transistors_commit = transistor_iip3(arguments.iip3)

    codes = sorted(set(arguments.code)) if arguments.code else list(trim.CODES)
    peaks = code_peaks(work / "peaks", "peaks", corner, run.params, codes)

    def one(code):
        peak, gain = peaks[code]
        centre = tone_centre(peak)
        folder = work / f"code{code}"
        calls = iter(("ladder", "refine"))
        search = lambda levels: compression_levels(folder, f"compression_{next(calls)}", corner, run.params, code,
                                                   centre, levels)
        point, reference = compression_search(search)
        intercepts = two_tone_settings(folder, "two_tone", corner, run.params, code, centre)
        iip3, reason = resolved_iip3(intercepts)
        progress(f"code {code}: peak {peak:.2f} MHz, 1 dB point {point:.2f} dBm, IIP3 "
                 f"{'not resolved, ' + reason if iip3 is None else f'{iip3:.2f} dBm'}")
        return code, peak, centre, reference, point, intercepts, iip3, reason

    def cells(intercepts):
        return [item for run in intercepts.values()
                for item in (f"{run.iip3_dbm:.2f}", " / ".join(f"{slope:.2f}" for slope in run.slopes),
                             f"{run.im3_dbc:.1f}")]

    results = parallel(one, codes, arguments.jobs)
    rows, undecided = [], []
    for code, peak, centre, reference, point, intercepts, iip3, reason in results:
        print(f"code{code}_p1db_dbm = {point:.3f}")
        if iip3 is None:
            print(f"code{code}_iip3 = not resolved ({reason})")
            undecided.append(code)
        else:
            print(f"code{code}_iip3_dbm = {iip3:.3f}")
        rows.append((code, f"{peak:.2f}", f"{centre:g}", f"{reference:.2f}", f"{point:.2f}", *cells(intercepts),
                     "not resolved" if iip3 is None else f"{iip3:.2f}"))

    # same code and tones as the transistor bench
    code = int(transistors["code"])
    bench = two_tone_settings(work / "bench_tones", "bench_tones", corner, run.params, code, 315.0)
    bench_iip3, bench_reason = resolved_iip3(bench)
    print(f"transistors_iip3_dbm = {transistors['iip3_dbm']:.3f}")
    print("model_bench_tones_iip3 = " + ("not resolved" if bench_iip3 is None else f"{bench_iip3:.3f} dBm"))
    points = {row[0]: float(row[4]) for row in rows}
    products = [intercept.im3_dbc for result in results for intercept in result[5].values()]
    low_point = min(points, key=points.get)
    high_point = max(points, key=points.get)
    header = ["code", "peak (MHz)", "tones about (MHz)", f"gain at {REFERENCE_DBM:g} dBm (dB)", "1 dB point (dBm)"]
    for setting in SOLVER_SETTINGS:
        header += [f"IIP3, {setting} (dBm)", f"IM3 slopes, {setting}", f"IM3 at {TWO_TONE_DBM[0]:g} dBm, {setting} (dBc)"]
    header.append("IIP3 (dBm)")
    tight = SOLVER_SETTINGS["tight"]

    sections = [
        prose(f"""Every code was driven at its own gain peak on the model at {TYPICAL}, with the tones centred on
the nearest {TONE_GRID_MHZ:g} MHz so that the record holds whole cycles. The input 1 dB point is the available
power of a single tone at which the gain from the EMF falls 1 dB under its value at {REFERENCE_DBM:g} dBm. It was
found on a ladder of levels in 2 dB steps from {LADDER_DBM[0]:g} to {LADDER_DBM[-1]:g} dBm and then in
{2 / REFINE_STEPS:g} dB steps inside the step that crosses, with linear interpolation between the two levels either
side. IIP3 is taken as benches/iip3.py takes it (measure.two_tone and measure.iip3_dbm, the lower side), with two
tones {TONE_SPACING_MHZ:g} MHz apart at {TWO_TONE_DBM[0]:g} dBm a tone and the IM3 slope up to
{TWO_TONE_DBM[1]:g} dBm on each side. The two tones were run with ngspice's default tolerances and again with
{tight}. An IIP3 is given only where both runs hold the IM3 products {FLOOR_MARGIN_DB:g} dB over the fit's own
floor (what it finds in the source, as iip3.py checks), put every slope between {SLOPE_RANGE[0]:g} and
{SLOPE_RANGE[1]:g}, and agree within {AGREEMENT_DB:g} dB."""),
        prose(stamp_sentence(stamp(arguments.command))),
        table(header, rows),
        prose(f"""The 1 dB point runs from {points[low_point]:.2f} dBm (code {low_point}) to {points[high_point]:.2f}
dBm (code {high_point}). {len(undecided)} of {len(codes)} codes give no IIP3 under the rule above. At
{TWO_TONE_DBM[0]:g} dBm a tone the model's IM3 products lie between {min(products):.1f} and {max(products):.1f} dBc
over the codes and both settings, against {transistors['im3_dbc']:.1f} dBc from the transistors below, which puts
the model's products at least {transistors['im3_dbc'] - max(products):.0f} dB under the transistors' in every run."""),
        f"""Transistors
-----------

""" + prose(f"""One run of ``signoff sim signoff/syltune.toml iip3 --corner {TYPICAL} --samples 0 --out
{arguments.iip3.relative_to(ROOT)}`` (extracted core and banks, commit {transistors_commit}, log written
{transistors_date}) picked code {code} for 315 MHz and gave IIP3 {transistors['iip3_dbm']:.2f} dBm at 314 and 316 MHz
and -40 dBm a tone, with IM3 at {transistors['im3_dbc']:.1f} dBc ({transistors['iip3_high_dbm']:.2f} dBm at -35 dBm,
IM3 slope {transistors['im3_slope']:.3f}). The model at the same
code and tones gave """ + ", and ".join(f"{result.iip3_dbm:.2f} dBm with IM3 at {result.im3_dbc:.1f} dBc and slopes "
                                       + " and ".join(f"{slope:.2f}" for slope in result.slopes) + f" ({setting})"
                                       for setting, result in bench.items())
               + (f", which is not resolved ({bench_reason})." if bench_iip3 is None else
                  f", so {bench_iip3:.2f} dBm.")),
        runs_text([run]),
    ]
    write_record("linearity", "Compression and IIP3 against code, model", sections)
    return 1 if undecided or bench_iip3 is None else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="records.py", description="Long records on the Verilog-A model.")
    commands = parser.add_subparsers(dest="record", required=True)
    for name, helptext in (("trim", "trim against every MHz at the locked corners"),
                           ("spread", "trim against a spread of process points"),
                           ("linearity", "1 dB point and IIP3 against code at typical")):
        command = commands.add_parser(name, help=helptext)
        command.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
        command.add_argument("--work", type=Path, default=RUNS / "work", help="folder for the decks")
        if name != "linearity":
            command.add_argument("--corner", action="append", choices=LOCKED, help="a locked corner (repeatable)")
        if name == "spread":
            command.add_argument("--samples", type=int, default=SPREAD_SAMPLES)
            command.add_argument("--seed", type=int, default=SPREAD_SEED)
        if name == "linearity":
            command.add_argument("--iip3", type=Path, default=RUNS / "iip3_tt", help="run folder of the IIP3 bench")
            command.add_argument("--code", type=int, action="append", choices=list(trim.CODES),
                                 help="a code (repeatable), every code if none")
    arguments = parser.parse_args(argv)
    arguments.work = arguments.work.resolve()
    if hasattr(arguments, "iip3"):
        arguments.iip3 = arguments.iip3.resolve()
    arguments.command = "python3 scripts/records.py " + " ".join(argv if argv is not None else sys.argv[1:])
    handlers = {"trim": record_trim, "spread": record_spread, "linearity": record_linearity}
    try:
        return handlers[arguments.record](arguments)
    except (RecordError, sim.SimulationError, measure.MeasurementError, trim.TrimError, SpiceDataError,
            characterise.CharacterisationError) as error:
        print(f"records.py {arguments.record}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
