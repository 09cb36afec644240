"""Macro bench: gain at 315 MHz on the whole macro's flat extraction and on the leaves under the routed top."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from syltune import measure, sim  # noqa: E402
from syltune.spicedata import read_wrdata  # noqa: E402

CODES = range(16)
START_MHZ, STOP_MHZ, STEP_MHZ = 250.0, 380.0, 0.25
TARGET_MHZ = 315.0
LEAVES = "syltune_lna_leaves"


def leaves_top(point):
    """The routed top netlist under a name of its own, beside the flat macro that signoff hands over."""
    text = (sim.ROOT / "spice" / "syltune_lna_routed.spice").read_text()
    text, found = re.subn(r"(?im)^(\.subckt\s+)syltune_lna\b", rf"\g<1>{LEAVES}", text)
    text, closed = re.subn(r"(?im)^(\.ends\s+)syltune_lna\b", rf"\g<1>{LEAVES}", text)
    if found != 1 or closed != 1:
        raise sim.SimulationError("the routed top netlist has no single syltune_lna subcircuit")
    path = point.folder / f"{LEAVES}.spice"
    path.write_text(text)
    return path


def sweep(point, name, top, extra=""):
    """Gain from the EMF to OUT of all 16 codes, for one netlist of the macro."""
    control = []
    for code in CODES:
        control += [f"alterparam code={code}", "reset", sim.ac_line(START_MHZ, STOP_MHZ, STEP_MHZ),
                    f"wrdata {name}_code{code}.txt v(out)", "destroy all"]
    body = ".param code=0\n" + extra + sim.testbench("{code}", top=top)
    sim.progress(f"{name}: 16 codes at {point.corner}")
    sim.run(point, name, sim.deck(point, f"gain of all codes, {name}", body, "\n".join(control)))
    gains = []
    for code in CODES:
        record = read_wrdata(point.folder / f"{name}_code{code}.txt")
        gains.append((record["frequency"] / 1e6, 20 * np.log10(np.abs(record["v(out)"]))))
    return gains


def main():
    point = sim.Point.from_environment()
    if not re.search(r"(?im)^\.subckt\s+syltune_lna\b", point.netlist.read_text()):
        raise sim.SimulationError(f"{point.netlist} holds no syltune_lna")
    flat = sweep(point, "flat", "syltune_lna")
    leaves = sweep(point, "leaves", LEAVES, f".include {leaves_top(point)}\n")

    # the code whose gain peak on the leaves lies nearest the target, as the trim would pick it
    peaks = [measure.gain_peak(freq, gain)[0] for freq, gain in leaves]
    code = int(np.argmin(np.abs(np.array(peaks) - TARGET_MHZ)))
    at_target = lambda gains: float(np.interp(TARGET_MHZ, *gains[code]))
    flat_gain, leaves_gain = at_target(flat), at_target(leaves)
    flat_peak = measure.gain_peak(*flat[code])[0]
    print(f"code_315 = {code}")
    print(f"peak_flat_mhz = {flat_peak:.3f}")
    print(f"peak_leaves_mhz = {peaks[code]:.3f}")
    print(f"gain_315_db = {flat_gain:.3f}")
    print(f"gain_315_leaves_db = {leaves_gain:.3f}")
    print(f"gain_difference_db = {abs(flat_gain - leaves_gain):.3f}")


if __name__ == "__main__":
    main()
