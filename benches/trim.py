"""Trim bench: tester sweep with seeded tester noise, code picks, then each row at its worst over the picks."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from syltune import measure, sim, tester, trim  # noqa: E402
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

    # Pick from the tester's sweep as measured
    sweep = tester.tester_sweep(point)
    noiseless = trim.pick_codes(sweep, TARGETS_MHZ, log=sim.progress)
    for target, outcome in noiseless.items():
        if isinstance(outcome, trim.TrimError):
            raise sim.SimulationError(f"{target} MHz: the noiseless sweep is refused: {outcome}")
        sim.progress(f"{target} MHz: code {outcome.code}, predicted peak {outcome.predicted_peak_mhz:.2f} MHz")

    # Pick from seeded noisy copies
    study = tester.noise_study(sweep, TARGETS_MHZ)
    for reason, count in sorted(study.reasons.items(), key=lambda item: -item[1]):
        sim.progress(f"refused {count} times: {reason}")
    codes = {target: sorted(set(study.codes(target)) | {noiseless[target].code}) for target in TARGETS_MHZ}
    for target in TARGETS_MHZ:
        sim.progress(f"{target} MHz over {study.draws} draws of {study.noise_db:g} dB: codes {codes[target]}, "
                     f"{study.refused(target)} refused, {study.moved(target, noiseless[target].code)} moved")
    distinct = sorted(set().union(*codes.values()))

    # One deck at the corner: AC and noise at each distinct code, then the breakdown points
    ac = sim.ac_line(*tester.WINDOW_MHZ, STEP_MHZ)
    low, high = TARGETS_MHZ[0], TARGETS_MHZ[-1]
    control = []
    for code in distinct:
        control += [f"alterparam code={code}", "reset", ac, f"wrdata c{code}_ac.txt v(out) v(in)",
                    f"noise v(out) vemf lin {len(TARGETS_MHZ)} {low}e6 {high}e6 1", "setplot noise1",
                    f"wrdata c{code}_noise.txt onoise_spectrum", "destroy all"]
    for frequency, code in BREAKDOWN:
        control += [f"alterparam code={code}", "reset", ac, f"wrdata b{frequency}_ac.txt v(out) v(in)",
                    f"noise v(out) vemf lin 2 {frequency}e6 {frequency + 1e-4}e6 1", "setplot noise1",
                    f"wrdata b{frequency}_noise.txt all", "destroy all"]
    analyses = len(tester.TESTER_CODES) + 2 * len(distinct) + 2 * len(BREAKDOWN)
    body = ".param code=0\n" + sim.testbench("{code}")
    sim.progress(f"AC and noise at {point.corner}, {point.temp:g} C, {point.vdd:g} V, codes {distinct}; "
                 f"{analyses} analyses in 2 ngspice runs at this point")
    sim.run(point, "corner", sim.deck(point, "trim at the corner", body, "\n".join(control)))

    # Figures of each distinct code at each target
    figures = {}
    for code in distinct:
        response = read_wrdata(point.folder / f"c{code}_ac.txt")
        noise = read_wrdata(point.folder / f"c{code}_noise.txt")
        freq = response["frequency"] / 1e6
        peak, _ = measure.gain_peak(freq, 20 * np.log10(np.abs(response["v(out)"])))
        if not np.allclose(noise["frequency"] / 1e6, TARGETS_MHZ, atol=1e-6):
            raise sim.SimulationError(f"code {code}: noise ran at {noise['frequency'] / 1e6} MHz, not at the targets")
        for index, target in enumerate(TARGETS_MHZ):
            at = grid_index(freq, target)
            gain = abs(response["v(out)"][at])
            figures[code, target] = {
                "nf": float(measure.noise_figure_db(noise["onoise_spectrum"][index], gain)),
                "s11": float(measure.s11_db(measure.reflection_from_divider(response["v(in)"][at]))),
                "gain": float(20 * np.log10(gain)),
                "peak": peak,
                "peak_error": abs(peak - target),
            }

    # Worst over the picks
    for target in TARGETS_MHZ:
        pick = noiseless[target].code
        judged = {name: tester.worst({code: figures[code, target][name] for code in codes[target]}, sense)
                  for name, sense in (("nf", "max"), ("s11", "max"), ("gain", "min"), ("peak_error", "max"))}
        for name, (code, value) in judged.items():
            sim.progress(f"{target} MHz: worst {name} {value:.4f} at code {code}")
        print(f"code_{target} = {pick}")
        print(f"picks_{target} = {len(codes[target])}")
        print(f"nf_{target}_db = {judged['nf'][1]:.4f}")
        print(f"s11_{target}_db = {judged['s11'][1]:.4f}")
        print(f"gain_{target}_db = {judged['gain'][1]:.4f}")
        print(f"peak_{target}_mhz = {figures[pick, target]['peak']:.3f}")
        print(f"peak_error_{target}_mhz = {judged['peak_error'][1]:.3f}")
    print(f"refused_pct = {study.refused_pct():.3f}")
    print(f"distinct_picks = {len(distinct)}")
    print(f"analyses = {analyses}")

    # Noise breakdown at the band's ends
    for frequency, code in BREAKDOWN:
        response = read_wrdata(point.folder / f"b{frequency}_ac.txt")
        noise = read_wrdata(point.folder / f"b{frequency}_noise.txt")
        gain = abs(response["v(out)"][grid_index(response["frequency"] / 1e6, frequency)])
        label = f"{frequency}_code{code}"
        print(f"nf_{label}_db = {float(measure.noise_figure_db(noise['onoise_spectrum'][0], gain)):.4f}")
        breakdown(noise, gain, label)
        if os.environ.get("SYLTUNE_NOISE_DEVICES") == "1":
            breakdown(noise, gain, f"{label}_device", DEVICE_GROUPS)


def grid_index(freq, frequency):
    index = int(np.argmin(np.abs(freq - frequency)))
    if abs(freq[index] - frequency) > 1e-6:
        raise sim.SimulationError(f"{frequency} MHz is not on the AC grid")
    return index


if __name__ == "__main__":
    main()
