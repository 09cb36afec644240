# Spread record on the model

import math
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from syltune import characterise, records  # noqa: E402
from syltune.records import (CORNERS, LIMIT_MHZ, ROOT, RecordError, instance_parameters, largest,  # noqa: E402
                             load_corners, mhz, model_run, parallel, progress, runs_text, tester_point, trim_outcomes,
                             typical, write_record)
from syltune.report import prose, stamp, stamp_sentence, table  # noqa: E402

TARGETS_MHZ = tuple(range(285, 346, 5))
SAMPLES = 200
SEED = 20261224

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

VARIATIONS = ("mim", "junction", "core", "vth", "polycd", "vth_m1", "vth_m3",
              *(f"{bank}_{part}" for bank in ("gs", "d") for part in ("c0", "cbit0", "cbit1", "cbit2", "cbit3")))


def instance_size(path, name):
    """Whole width (w times m) and length (um) of one instance line in a subcircuit file."""
    text = Path(path).read_text()
    found = re.search(rf"(?im)^{re.escape(name)}\s.*?\bw\s*=\s*([\d.]+)\s+l\s*=\s*([\d.]+)(.*)$", text)
    if not found:
        raise RecordError(f"{path}: no w and l on {name}")
    copies = re.search(r"\bm\s*=\s*(\d+)", found.group(3))
    return float(found.group(1)) * (int(copies.group(1)) if copies else 1), float(found.group(2))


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


def record_spread(arguments):
    names = instance_parameters()
    corners = load_corners()
    sizes = Sizes.from_netlists()
    samples = draws(arguments.samples, arguments.seed)
    work = arguments.work / "spread"
    shutil.rmtree(work, ignore_errors=True)
    rows, by_target, miss_rows, used, currents = [], {}, [], {}, {}

    for name in arguments.corner or CORNERS:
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
                                     TARGETS_MHZ)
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
        for target in TARGETS_MHZ:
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
{TARGETS_MHZ[0]} to {TARGETS_MHZ[-1]} MHz, and the picked code's gain peak was found at the corner as
in the trim record. A sample misses when any of its targets lies more than {LIMIT_MHZ:g} MHz from its peak or is
refused by the procedure."""),
        prose(stamp_sentence(stamp(arguments.command))),
        table(("corner", "largest (MHz)", "sample", "target (MHz)", "code", "median (MHz)", "samples missing",
               "drain current sigma (%)"), rows),
        "Largest and median error (MHz) by target:\n\n" + table(("target (MHz)", *(arguments.corner or CORNERS)),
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


def main(argv=None):
    parser = records.parser("records_spread.py", "Trim against a spread of process points, on the model.")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    return records.run(record_spread, records.parse(parser, argv), "records_spread.py")


if __name__ == "__main__":
    sys.exit(main())
