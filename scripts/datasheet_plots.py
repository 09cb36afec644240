"""Datasheet plots from the curves and sweep runs."""

import argparse
import datetime
import io
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "python"), str(ROOT / "benches")]

import curves  # noqa: E402
from syltune import measure, report  # noqa: E402
from syltune.corners import locked_corners  # noqa: E402
from syltune.measure import MeasurementError  # noqa: E402
from syltune.spicedata import SpiceDataError, read_wrdata  # noqa: E402

TYPICAL = "tt_027C_1v80"
LOCKED_CORNERS = tuple(locked_corners())
CONFIGS = {"curves": "corners/records.toml", "sweep": "signoff/syltune.toml"}
DRAWN_CELLS = ("syltune_core", "syltune_gsbank", "syltune_dbank")
RUNS = ROOT / "build" / "curves"
DOC = ROOT / "doc"
SOURCES = ("benches/curves.py", "benches/sweep.py", "benches/stability.py", "python/syltune", "spice", "board",
           "layout", "signoff/syltune.toml", "signoff/syltune.limits.toml", "corners/records.toml")

# 640 x 400 pixels
SIZE, DPI = (6.4, 4.0), 100


class PlotError(RuntimeError):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    out: Path
    folder: Path
    log: str
    date: str

    def command(self):
        return (f"signoff sim {CONFIGS[self.bench]} {self.bench} --corner {self.corner} --samples 0 "
                f"--out {shown(self.out)}")

    def figures(self, names):
        return figures(self.log, names, self.folder / "command.log")

    def record(self, name):
        return read_wrdata(self.folder / name)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def figures(log, names, label):
    return report.bench_figures(log, names, label, PlotError)


def check_extracted(cells):
    if not cells.is_file():
        raise PlotError(f"{cells} is missing")
    text = cells.read_text()
    schematic = [cell for cell in DRAWN_CELLS if f"* {cell}, extracted by Magic" not in text]
    if schematic:
        raise PlotError(f"{cells}: {', '.join(schematic)} not simulated from the extraction")


def open_run(out):
    """The one bench and corner that a signoff sim --out folder holds."""
    out = Path(out)
    spec = out / "spec"
    if not spec.is_dir():
        raise PlotError(f"{out}: no run there ({spec} is missing)")
    benches = sorted(path.name for path in spec.iterdir() if path.is_dir())
    if len(benches) != 1 or benches[0] not in CONFIGS:
        raise PlotError(f"{spec}: expected one curves or sweep run, found {', '.join(benches) or 'none'}")
    corners = sorted(path for path in (spec / benches[0]).iterdir() if path.is_dir())
    if len(corners) != 1:
        raise PlotError(f"{spec / benches[0]}: expected one corner, found {len(corners)}")
    folder = corners[0]
    log = folder / "command.log"
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    check_extracted(folder / "cells.spice")
    date = datetime.date.fromtimestamp(log.stat().st_mtime).isoformat()
    return Run(benches[0], folder.name, out, folder, log.read_text(), date)


def sort_runs(outs):
    """The curves run at typical and one sweep run at each locked corner."""
    runs = [open_run(out) for out in outs]
    found = [run for run in runs if run.bench == "curves"]
    if len(found) != 1:
        raise PlotError(f"expected one curves run, found {len(found)}")
    if found[0].corner != TYPICAL:
        raise PlotError(f"{found[0].folder}: the curves run is at {found[0].corner}, not {TYPICAL}")
    sweeps = {}
    for run in runs:
        if run.bench == "sweep":
            if run.corner in sweeps:
                raise PlotError(f"two sweep runs at {run.corner}: {sweeps[run.corner].out} and {run.out}")
            sweeps[run.corner] = run
    missing = [corner for corner in LOCKED_CORNERS if corner not in sweeps]
    extra = [corner for corner in sweeps if corner not in LOCKED_CORNERS]
    if missing:
        raise PlotError(f"no sweep run at {', '.join(missing)}")
    if extra:
        raise PlotError(f"sweep runs at corners that are not locked: {', '.join(extra)}")
    return found[0], [sweeps[corner] for corner in LOCKED_CORNERS]


def load_curves(run):
    """Gain of every code, NF and S11 at the picked codes, and K of every code."""
    picks = {target: run.figures([f"code_{target}"])[f"code_{target}"] for target in curves.TARGETS_MHZ}
    for target, code in picks.items():
        if code not in curves.CODES:
            raise PlotError(f"{run.folder}: code_{target} = {code:g} is not a code")
    data = {"picks": {target: int(code) for target, code in picks.items()}, "gain": {}, "match": {}, "k": {}}
    for code in curves.CODES:
        name = f"code{code}_ac.txt"
        try:
            ac = run.record(name)
            data["gain"][code] = (ac["frequency"] / 1e6, 20 * np.log10(np.abs(ac["v(out)"])))
            if code in data["picks"].values():
                name = f"code{code}_noise.txt"
                noise = run.record(name)
                freq, nf = curves.noise_figure_curve(ac, noise)
                s11 = measure.s11_db(measure.reflection_from_divider(ac["v(in)"]))
                data["match"][code] = (freq / 1e6, nf, ac["frequency"] / 1e6, s11)
            name = f"stability_code{code}_sp.txt"
            freq, k = curves.rollett_k_curve(run.record(name))
            data["k"][code] = (freq / 1e6, k)
        except KeyError as error:
            raise PlotError(f"{run.folder / name}: no vector {error}") from None
        except MeasurementError as error:
            raise PlotError(f"{run.folder / name}: {error}") from None
    return data


def load_peaks(sweeps):
    peaks = {}
    for run in sweeps:
        values = run.figures([f"peak_code{code}_mhz" for code in curves.CODES])
        peaks[run.corner] = [values[f"peak_code{code}_mhz"] for code in curves.CODES]
    return peaks


def draw(data, peaks):
    # import matplotlib here, so the readers work without it
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is missing: run build/venv/bin/python -m pip install -q matplotlib") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.linewidth": 0.3})
    colours = plt.cm.viridis(np.linspace(0, 1, len(curves.CODES)))
    band = curves.BAND_MHZ
    drawn = []

    # save with a 256-colour palette, which keeps each file to a few tens of kB
    def save(figure, name):
        figure.tight_layout()
        buffer = io.BytesIO()
        figure.savefig(buffer, dpi=DPI, format="png")
        plt.close(figure)
        path = DOC / name
        image = Image.open(buffer).convert("RGB").quantize(colors=256)
        image.save(path, optimize=True)
        print(f"wrote {shown(path)}", flush=True)
        drawn.append(name)

    def code_bar(figure, axes):
        scale = plt.cm.ScalarMappable(cmap="viridis", norm=plt.Normalize(0, len(curves.CODES) - 1))
        bar = figure.colorbar(scale, ax=axes, ticks=[0, 5, 10, 15], pad=0.02)
        bar.set_label("code")

    # draw the gain of every code
    figure, axes = plt.subplots(figsize=SIZE)
    for code, (freq, gain) in data["gain"].items():
        axes.plot(freq, gain, color=colours[code], linewidth=0.9)
    axes.axvspan(*band, color="0.92", zorder=0)
    axes.set_xlim(curves.START_MHZ, curves.STOP_MHZ)
    axes.set_ylim(10, 35)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain from EMF to OUT (dB)")
    axes.set_title(f"Gain of all 16 codes, {TYPICAL}")
    code_bar(figure, axes)
    save(figure, "gain_codes.png")

    # draw NF and S11 at the picked codes
    figure, (nf_axes, s11_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for index, (target, code) in enumerate(sorted(data["picks"].items())):
        noise_freq, nf, freq, s11 = data["match"][code]
        label = f"code {code} ({target} MHz)"
        nf_axes.plot(noise_freq, nf, color=f"C{index}", linewidth=1, label=label)
        s11_axes.plot(freq, s11, color=f"C{index}", linewidth=1, label=label)
    for axes in (nf_axes, s11_axes):
        axes.axvspan(*band, color="0.92", zorder=0)
    s11_axes.axhline(-10, color="k", linewidth=0.6, linestyle="--")
    nf_axes.set_ylim(bottom=0)
    nf_axes.set_ylabel("NF (dB)")
    s11_axes.set_ylabel("S11 (dB)")
    s11_axes.set_xlabel("frequency (MHz)")
    s11_axes.set_xlim(curves.START_MHZ, curves.STOP_MHZ)
    nf_axes.legend(fontsize=7, loc="upper right")
    nf_axes.set_title(f"Noise figure and input match at the trimmed codes, {TYPICAL}")
    save(figure, "nf_s11.png")

    # draw Rollett K of every code
    figure, axes = plt.subplots(figsize=SIZE)
    for code, (freq, k) in data["k"].items():
        axes.plot(freq, k, color=colours[code], linewidth=0.9)
    axes.axhline(1, color="k", linewidth=0.6, linestyle="--")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlim(curves.K_BAND_HZ[0] / 1e6, curves.K_BAND_HZ[1] / 1e6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("Rollett K")
    axes.set_title(f"Stability factor of all 16 codes, 50 ohm ports, {TYPICAL}")
    code_bar(figure, axes)
    save(figure, "stability_k.png")

    # draw the gain peak against code at each corner
    figure, axes = plt.subplots(figsize=SIZE)
    axes.axhspan(*band, color="0.92", zorder=0)
    for target in curves.TARGETS_MHZ:
        axes.axhline(target, color="0.5", linewidth=0.6, linestyle=":")
    for index, (corner, values) in enumerate(peaks.items()):
        axes.plot(list(curves.CODES), values, marker="o", markersize=3, linewidth=0.9, color=f"C{index}",
                  label=corner)
    axes.set_xticks(list(curves.CODES))
    axes.set_xlabel("code")
    axes.set_ylabel("gain peak (MHz)")
    axes.set_title("Gain-peak frequency against code at the locked corners")
    axes.legend(fontsize=7, loc="upper right")
    save(figure, "peak_code.png")
    return drawn


def describe(run):
    picks = run.figures([f"code_{target}" for target in curves.TARGETS_MHZ])
    return ", ".join(f"code {int(picks[f'code_{target}'])} for {target} MHz" for target in curves.TARGETS_MHZ)


def note(curves_run, sweeps, made):
    """Plain-text record of the runs behind each picture."""
    source = f"commit {made['commit']}"
    if made["changed"]:
        source += f", with uncommitted changes to {', '.join(made['changed'])}"
    opening = (f"The pictures were drawn by scripts/datasheet_plots.py on {made['date']} at {source}. Every run "
               "simulates the extracted leaf cells under the routed top netlist, on "
               "board/syltune_board.spice and without mismatch samples.")
    lines = ["Datasheet curves", "", textwrap.fill(opening, 100), ""]

    def entry(picture, about, runs):
        lines.append(picture)
        lines.append(textwrap.fill(about, 100, initial_indent="    ", subsequent_indent="    "))
        for run in runs:
            lines.append(f"    {run.command()}")
            lines.append(f"        corner {run.corner}, run on {run.date}")
        lines.append("")

    entry("doc/gain_codes.png", "Gain from the source EMF to the loaded OUT at all 16 codes, 235 to 400 MHz.",
          [curves_run])
    entry("doc/nf_s11.png", "Noise figure (from .noise) and S11 at the codes that the trim procedure picks "
          f"for 285, 315 and 345 MHz ({describe(curves_run)}).", [curves_run])
    entry("doc/stability_k.png", "Rollett K at all 16 codes from 10 MHz to 3 GHz, 50 ohm ports.", [curves_run])
    entry("doc/peak_code.png", "Gain-peak frequency (peak_codeN_mhz of the sweep bench) at every code and "
          "locked corner.", sweeps)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves into doc/ from signoff sim runs.")
    parser.add_argument("runs", nargs="*", type=Path,
                        help="run folders (--out of signoff sim); by default build/curves/curves_tt and "
                             "build/curves/sweep_CORNER at each locked corner")
    arguments = parser.parse_args(argv)
    outs = arguments.runs or [RUNS / "curves_tt"] + [RUNS / f"sweep_{corner}" for corner in LOCKED_CORNERS]

    try:
        for out in outs:
            print(f"reading {shown(out)}", flush=True)
        curves_run, sweeps = sort_runs(outs)
        data = load_curves(curves_run)
        peaks = load_peaks(sweeps)
        made = report.stamp("make curves", SOURCES)
        draw(data, peaks)
    except (PlotError, SpiceDataError, report.StampError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    path = DOC / "curves.txt"
    path.write_text(note(curves_run, sweeps, made))
    print(f"wrote {shown(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
