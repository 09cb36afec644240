# Linearity record on the model

import math
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from syltune import measure, records, sim, trim  # noqa: E402
from syltune.records import (ROOT, RUNS, TYPICAL, RecordError, code_peaks, instance_parameters,  # noqa: E402
                             load_corners, model_deck, model_run, parallel, progress, run_deck, run_stamp, runs_text,
                             write_record)
from syltune.report import prose, stamp, stamp_sentence, table  # noqa: E402
from syltune.spicedata import read_wrdata  # noqa: E402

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


def level_records(folder, name, title, corner, body, levels, step, stop, saved):
    """Transient records of v(emf) and v(out) at every level, from one deck."""
    control = []
    for index, level in enumerate(levels):
        control += [f"alterparam amp={measure.emf_peak_for_dbm(level):.6e}", "reset", "save v(emf) v(out)",
                    f"tran {step:.4e} {stop:.4e} {saved:.4e} {step:.4e}", f"wrdata {name}_{index}.txt v(emf) v(out)",
                    "destroy all"]
    run_deck(folder, name, model_deck(title, corner, body, "\n".join(control)))
    found = []
    for index in range(len(levels)):
        path = folder / f"{name}_{index}.txt"
        found.append(read_wrdata(path))
        path.unlink()
    return found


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
    title = f"{name}: one tone at {freq_mhz:g} MHz, code {code}"
    found = level_records(folder, name, title, corner, body, levels, step, stop, saved)
    return [single_tone_gain(record["time"], record["v(emf)"], record["v(out)"], freq, start, stop,
                             f"{name} at {level:g} dBm") for level, record in zip(levels, found)]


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
    title = f"{name}: two tones about {centre_mhz:g} MHz, code {code}"
    found = level_records(folder, name, title, corner, body, TWO_TONE_DBM, step, stop, saved)
    levels = [two_tone_level(record["time"], record["v(emf)"], record["v(out)"], low, high, start, stop,
                             f"{name} at {level:g} dBm") for level, record in zip(TWO_TONE_DBM, found)]
    _, tones, iip3, _ = levels[0]
    im3 = 20.0 * math.log10(max(tones.im3_lower, tones.im3_upper) / min(tones.tone1, tones.tone2))
    return Intercept(iip3, im3_slopes(*levels), im3, min(level[3] for level in levels))


def two_tone_settings(folder, name, corner, params, code, centre_mhz):
    return {setting: two_tone_run(folder, f"{name}_{setting}", corner, params, code, centre_mhz, options)
            for setting, options in SOLVER_SETTINGS.items()}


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
    return (figures, *run_stamp(folder, log_path))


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
    parser = records.parser("records_linearity.py", "1 dB point and IIP3 against code at typical, on the model.",
                            corner_option=False)
    parser.add_argument("--iip3", type=Path, default=RUNS / "iip3_tt", help="run folder of the IIP3 bench")
    parser.add_argument("--code", type=int, action="append", choices=list(trim.CODES),
                        help="a code (repeatable), every code if none")
    arguments = records.parse(parser, argv)
    arguments.iip3 = arguments.iip3.resolve()
    return records.run(record_linearity, arguments, "records_linearity.py")


if __name__ == "__main__":
    sys.exit(main())
