"""Sweep bench: gain peak, input resonance and drain-tank Q of all 16 codes."""

import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from syltune import extraction, measure, sim  # noqa: E402
from syltune.spicedata import read_wrdata  # noqa: E402

CODES = range(16)
START_MHZ, STOP_MHZ, STEP_MHZ = 235.0, 400.0, 0.25
BAND_MHZ = (285.0, 345.0)


def drain_q(freq, impedance):
    """Loaded Q of the drain tank from the phase of Z at OUT: Q = f0/2 |d(phase)/df| where the phase crosses zero."""
    phase = np.unwrap(np.angle(impedance))
    crossings = np.flatnonzero((phase[:-1] > 0) & (phase[1:] <= 0))
    if len(crossings) != 1:
        raise sim.SimulationError(f"drain tank phase crosses zero {len(crossings)} times in the window")
    index = crossings[0]
    centre = np.interp(0.0, phase[index:index + 2][::-1], freq[index:index + 2][::-1])
    slope = (phase[index + 1] - phase[index]) / (freq[index + 1] - freq[index])
    return centre / 2.0 * abs(slope)


def mim_point(point):
    """The point as the run's MIM setting asks: the netlist as handed over, or without Magic's term across the MIMs."""
    if extraction.mim_setting() is None:
        return point

    # drop the setting's header line, which ngspice would take for an undefined parameter
    text, found = re.subn(rf"(?m)^\.param\s+mim\s*=\s*{extraction.SETTING}[ \t]*(?:\n|\Z)", "", point.header.read_text())
    if found != 1:
        raise sim.SimulationError(f"{point.header}: expected one .param mim line, found {found}")
    header = point.folder / f"header_mim_{extraction.SETTING}.spice"
    header.write_text(text)

    # correct the cells that Magic extracted
    original = point.netlist.read_text()
    cells = extraction.magic_cells(original)
    if not cells:
        raise sim.SimulationError(f"{point.netlist} holds no cell extracted by Magic, so it has no term to remove")
    netlist = point.folder / f"cells_mim_{extraction.SETTING}.spice"
    netlist.write_text(extraction.remove_mim_overlap(original, cells))
    sim.progress(f"MIM term removed in {', '.join(cells)}, into {netlist.name}")
    return dataclasses.replace(point, header=header, netlist=netlist)


def main():
    point = mim_point(sim.Point.from_environment())
    control = []
    for code in CODES:
        control += [f"alterparam code={code}", "reset",
                    sim.ac_line(START_MHZ, STOP_MHZ, STEP_MHZ),
                    f"wrdata code{code}_gain.txt v(out) v(in)",
                    "alter vemf acmag=0", "alter iout acmag=1",
                    sim.ac_line(START_MHZ, STOP_MHZ, STEP_MHZ),
                    f"wrdata code{code}_zout.txt v(out)",
                    "alter vemf acmag=1", "alter iout acmag=0",
                    "destroy all"]
    body = ".param code=0\n" + sim.testbench("{code}") + "IOUT 0 out dc 0 ac 0\n"
    sim.progress(f"16 codes at {point.corner}")
    sim.run(point, "sweep", sim.deck(point, "sweep of all codes", body, "\n".join(control)))

    peaks, resonances, quality = [], [], []
    for code in CODES:
        gain = read_wrdata(point.folder / f"code{code}_gain.txt")
        zout = read_wrdata(point.folder / f"code{code}_zout.txt")
        freq = gain["frequency"] / 1e6
        peak, peak_gain = measure.gain_peak(freq, 20 * np.log10(np.abs(gain["v(out)"])))
        s11 = measure.s11_db(measure.reflection_from_divider(gain["v(in)"]))
        resonance, _ = measure.gain_peak(freq, -s11)
        quality.append(drain_q(zout["frequency"] / 1e6, zout["v(out)"]))
        peaks.append(peak)
        resonances.append(resonance)
        print(f"peak_code{code}_mhz = {peak:.3f}")
        print(f"peak_gain_code{code}_db = {peak_gain:.3f}")
        print(f"input_resonance_code{code}_mhz = {resonance:.3f}")
        print(f"drain_q_code{code} = {quality[-1]:.3f}")

    # tuning figures
    peaks, resonances = np.array(peaks), np.array(resonances)
    steps = peaks[:-1] - peaks[1:]
    input_steps = resonances[:-1] - resonances[1:]
    # nominal input steps from a straight line of 1/f^2 in code
    codes = np.arange(16)
    slope, intercept = np.polyfit(codes, 1.0 / resonances**2, 1)
    line = 1.0 / np.sqrt(intercept + slope * codes)
    nominal = line[:-1] - line[1:]
    inside = (peaks[1:] <= BAND_MHZ[1]) & (peaks[:-1] >= BAND_MHZ[0])
    print(f"monotonic = {int(np.all(steps > 0))}")
    print(f"code0_peak_mhz = {peaks[0]:.3f}")
    print(f"code15_peak_mhz = {peaks[-1]:.3f}")
    print(f"inband_step_mhz = {steps[inside].max():.3f}")
    print(f"smallest_step_mhz = {steps.min():.3f}")
    ratios = input_steps / nominal
    print(f"input_step_min_ratio = {ratios.min():.4f}")
    print(f"input_step_worst_code = {int(np.argmin(ratios))}")
    print(f"tank_offset_max_pct = {100 * np.max(np.abs(resonances / peaks - 1)):.3f}")
    print(f"drain_q_min = {min(quality):.3f}")
    print(f"drain_q_max = {max(quality):.3f}")


if __name__ == "__main__":
    main()
