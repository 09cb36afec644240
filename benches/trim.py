"""Trim bench: tester sweep, code pick, then noise figure, match, gain and peak at each target."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from syltune import measure, sim, tester  # noqa: E402
from syltune.spicedata import read_wrdata  # noqa: E402

TARGETS_MHZ = (285, 315, 345)
STEP_MHZ = 0.25

# noise breakdown points: the band's ends at the codes that reach them
BREAKDOWN = ((285, 15), (345, 0))

# Group the noise by block instance, because extracted devices are renumbered.
# Every block listed in MUST_NOISE makes noise, so a zero there means that its
# devices went missing from the grouping.
GROUPS = (
    ("core", "xdut.xcore."),
    ("gsbank", "xdut.xgsbank."),
    ("dbank", "xdut.xdbank."),
    ("bias", "xdut.xbias."),
    ("lg", "xbrd.rlg"),
    ("ls", "xbrd.rls"),
    ("ld", "xbrd.rld"),
    ("code_driver", "xbrd.rc"),
)
MUST_NOISE = ("core", "gsbank", "dbank", "bias", "lg", "ls", "ld")

# device groups of the schematic, printed with SYLTUNE_NOISE_DEVICES=1 (make noise-devices)
DEVICE_GROUPS = (
    ("m1", "xdut.xcore.xm1."),
    ("cascode", "xdut.xcore.xm2."),
    ("load", "xdut.xcore.xrl."),
    ("gsbank_switch", "xdut.xgsbank.xs"),
    ("gsbank_resistor", "xdut.xgsbank.xr"),
) + GROUPS[2:]


def device_totals(names):
    """Noise vectors of whole devices, leaving out their parts (a part's name extends its device's with '.' or '_')."""
    names = [name for name in names if name[:7] in ("onoise.", "onoise_") and name != "onoise_spectrum"]
    return [name for name in names
            if not any(name != other and name.startswith(other) and name[len(other)] in "._" for other in names)]


def breakdown(vectors, gain, label, groups=GROUPS):
    """F-1 shares of each group at one frequency."""
    total = vectors["onoise_spectrum"][0] ** 2
    shares = dict.fromkeys([group for group, _ in groups] + ["other"], 0.0)
    for name in device_totals(vectors):
        group = next((group for group, key in groups if key in name), "other")
        shares[group] += vectors[name][0] ** 2
    scale = 1.0 / (4 * measure.BOLTZMANN * 290.0 * 50.0 * gain**2)
    listed = sum(shares.values())
    if not 0.98 < listed / total < 1.02:
        raise sim.SimulationError(f"{label}: device noise adds to {listed / total:.3f} of the total")
    silent = [group for group in MUST_NOISE if group in shares and not shares[group] > 0.0]
    if silent:
        raise sim.SimulationError(f"{label}: no noise found under {', '.join(silent)}")
    for group, value in shares.items():
        print(f"noise_{label}_{group} = {value * scale:.5f}")


def main():
    point = sim.Point.from_environment()
    picks = tester.picked_codes(point, TARGETS_MHZ)

    # one deck at the corner: AC and noise at each picked code and at the breakdown points
    runs = [(f"t{target}", picks[target].code, target) for target in TARGETS_MHZ]
    runs += [(f"b{frequency}", code, frequency) for frequency, code in BREAKDOWN]
    points = int(round((tester.WINDOW_MHZ[1] - tester.WINDOW_MHZ[0]) / STEP_MHZ)) + 1
    control = []
    for tag, code, frequency in runs:
        control += [f"alterparam code={code}", "reset",
                    f"ac lin {points} {tester.WINDOW_MHZ[0]}e6 {tester.WINDOW_MHZ[1]}e6",
                    f"wrdata {tag}_ac.txt v(out) v(in)",
                    f"noise v(out) vemf lin 2 {frequency}e6 {frequency + 1e-4}e6 1",
                    "setplot noise1",
                    f"wrdata {tag}_noise.txt all",
                    "destroy all"]
    body = ".param code=0\n" + sim.testbench("{code}")
    sim.progress(f"AC and noise at {point.corner}, {point.temp:g} C, {point.vdd:g} V")
    sim.run(point, "corner", sim.deck(point, "trim at the corner", body, "\n".join(control)))

    for tag, code, frequency in runs:
        ac = read_wrdata(point.folder / f"{tag}_ac.txt")
        noise = read_wrdata(point.folder / f"{tag}_noise.txt")
        freq = ac["frequency"] / 1e6
        index = int(np.argmin(np.abs(freq - frequency)))
        if abs(freq[index] - frequency) > 1e-6:
            raise sim.SimulationError(f"{frequency} MHz is not on the AC grid")
        gain = abs(ac["v(out)"][index])
        nf = float(measure.noise_figure_db(noise["onoise_spectrum"][0], gain))
        if tag.startswith("t"):
            peak, _ = measure.gain_peak(freq, 20 * np.log10(np.abs(ac["v(out)"])))
            s11 = float(measure.s11_db(measure.reflection_from_divider(ac["v(in)"][index])))
            print(f"code_{frequency} = {code}")
            print(f"nf_{frequency}_db = {nf:.4f}")
            print(f"s11_{frequency}_db = {s11:.4f}")
            print(f"gain_{frequency}_db = {20 * np.log10(gain):.4f}")
            print(f"peak_{frequency}_mhz = {peak:.3f}")
            print(f"peak_error_{frequency}_mhz = {abs(peak - frequency):.3f}")
        else:
            print(f"nf_{frequency}_code{code}_db = {nf:.4f}")
            breakdown(noise, gain, f"{frequency}_code{code}")
            if os.environ.get("SYLTUNE_NOISE_DEVICES") == "1":
                breakdown(noise, gain, f"{frequency}_code{code}_device", DEVICE_GROUPS)


if __name__ == "__main__":
    main()
