"""Model bench: characterise the blocks at their pins, then the Verilog-A model against the transistors."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from syltune import characterise, measure, sim  # noqa: E402
from syltune.characterise import PORTS  # noqa: E402
from syltune.spicedata import read_wrdata  # noqa: E402

FIT_MHZ = (235.0, 400.0, 5.0)
CENTRE_MHZ = 315.0
SWEEP_MHZ = (235.0, 400.0, 0.25)
NOISE_TARGETS_MHZ = (285, 315, 345)
CODES = range(16)
POWER_CODE = 7
SOURCES = {"r": "VR", "g": "VG", "s": "VS", "o": "VO", "c": "VC"}

# the board's reference, as in board/syltune_board.spice
REFERENCE = "BIREF vdd irefs i = 100u*tanh(max(v(vdd,irefs),0)/0.07)"
CODE_BITS = """.param b3 = {floor(code/8)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}
VC3 c3 0 {b3*vdd}
VC2 c2 0 {b2*vdd}
VC1 c1 0 {b1*vdd}
VC0 c0 0 {b0*vdd}
"""


def centre_index(freq_hz):
    index = int(np.argmin(np.abs(freq_hz - CENTRE_MHZ * 1e6)))
    if abs(freq_hz[index] - CENTRE_MHZ * 1e6) > 1.0:
        raise sim.SimulationError(f"{CENTRE_MHZ} MHz is not on the fit grid")
    return index


def noise_density(path):
    """Density (A^2/Hz through a 1 ohm transresistance) at the first frequency of a noise record."""
    record = read_wrdata(path)
    return float(record["onoise_spectrum"][0]) ** 2


def route_loads():
    """The top cell's route capacitors, which belong to no block."""
    text = (sim.ROOT / "spice" / "syltune_lna.spice").read_text()
    loads = {}
    for net, value in re.findall(r"(?im)^CW\d+\s+(\S+)\s+VSS\s+(\S+)\s*$", text):
        farads = float(value.lower().rstrip("f")) * 1e-15 if value.lower().endswith("f") else float(value)
        loads[net.upper()] = loads.get(net.upper(), 0.0) + farads
    names = {"RFIN": "cw_rfin", "GATE": "cw_gate", "SRC": "cw_src", "OUT": "cw_out"}
    if not set(names) <= set(loads):
        raise sim.SimulationError(f"route loads found on {sorted(loads)}, expected {sorted(names)}")
    return {names[net]: loads[net] for net in names}


# Bias block

def characterise_bias(point):
    fit = sim.ac_line(*FIT_MHZ)
    body = f"""
VDD vdd 0 {{vdd}}
VBV vdd vddb 0
{REFERENCE}
VIR irefs iref 0
XB iref gate vcas vddb 0 syltune_bias
VPI pi 0 dc 0 ac 0
CPI pi iref 1
VPG pg 0 dc 0 ac 0
CPG pg gate 1
VPC pc 0 dc 0 ac 0
CPC pc vcas 1
HZ nz 0 VPG 1
"""
    control = ["op", "print v(iref) v(gate) v(vcas) i(vir) i(vbv)",
               "alter VPI acmag=1", fit, "wrdata bias_i.txt i(vpi) i(vpg)",
               "alter VPI acmag=0", "alter VPG acmag=1", fit, "wrdata bias_g.txt i(vpi) i(vpg)",
               "alter VPG acmag=0", "alter VPC acmag=1", fit, "wrdata bias_c.txt i(vpc)", "alter VPC acmag=0", "destroy all", f"noise v(nz) VPG lin 2 {CENTRE_MHZ}e6 {CENTRE_MHZ + 1e-4}e6 1",
               "setplot noise1", "wrdata bias_noise.txt onoise_spectrum"]
    sim.progress("bias block: operating point, admittance at IREF and GATE, gate noise")
    log = sim.run(point, "bias", sim.deck(point, "bias block at its pins", body, "\n".join(control)))
    op = sim.printed(log, ["v(iref)", "v(gate)", "v(vcas)", "i(vir)", "i(vbv)"])
    drive_i = read_wrdata(point.folder / "bias_i.txt")
    drive_g = read_wrdata(point.folder / "bias_g.txt")
    freq = drive_i["frequency"]
    y_ii, y_gi = -drive_i["i(vpi)"], -drive_i["i(vpg)"]
    y_ig, y_gg = -drive_g["i(vpi)"], -drive_g["i(vpg)"]
    g_feed, c_feed = characterise.admittance_fit(freq, -y_ig)
    g_iref, c_iref = characterise.admittance_fit(freq, y_ii + y_ig)
    g_gbias, c_gbias = characterise.admittance_fit(freq, y_gg + y_gi)
    g_vcas, c_vcas = characterise.admittance_fit(freq, -read_wrdata(point.folder / "bias_c.txt")["i(vpc)"])
    params = {"iref0": op["i(vir)"], "viref0": op["v(iref)"], "g_iref": g_iref, "c_iref": c_iref,
              "g_feed": g_feed, "c_feed": c_feed, "g_gbias": g_gbias, "c_gbias": c_gbias,
              "n_gate": noise_density(point.folder / "bias_noise.txt"), "ivdd": op["i(vbv)"],
              "vcas0": op["v(vcas)"], "g_vcas": g_vcas, "c_vcas": c_vcas}
    print(f"bias_gate_v = {op['v(gate)']:.5f}")
    print(f"bias_vcas_v = {op['v(vcas)']:.5f}")
    print(f"bias_iref_ua = {1e6 * op['i(vir)']:.4f}")
    print(f"bias_supply_ua = {1e6 * op['i(vbv)']:.4f}")
    print(f"bias_feed_kohm = {1e-3 / g_feed:.4f}")
    return params, op["v(gate)"], op["v(vcas)"]


# Core

def characterise_core(point, vgate, vcas):
    fit = sim.ac_line(*FIT_MHZ)
    vdd = point.vdd
    body = f"""
VDD vdd 0 {{vdd}}
XC rfin gate src out vcas vdd 0 syltune_core
VR rfin 0 dc 0 ac 0
VG gate 0 dc {vgate:.6f} ac 0
VS src 0 dc 0 ac 0
VO out 0 dc {vdd:.6f} ac 0
VC vcas 0 dc {vcas:.6f} ac 0
HO no 0 VO 1
HS ns 0 VS 1
HA na nb VO 1
HB nb 0 VS 1
"""
    currents = " ".join(f"i({source.lower()})" for source in SOURCES.values())
    control = ["op", "print i(vo)"]
    for port, source in SOURCES.items():
        control += [f"alter {source} acmag=1", fit, f"wrdata core_{port}.txt {currents}", f"alter {source} acmag=0"]
    for tag, node in (("out", "no"), ("src", "ns"), ("both", "na")):
        control += ["destroy all", f"noise v({node}) VG lin 2 {CENTRE_MHZ}e6 {CENTRE_MHZ + 1e-4}e6 1",
                    "setplot noise1", f"wrdata core_noise_{tag}.txt onoise_spectrum"]
    control += [f"dc VG {vgate - 0.3:.4f} {vgate + 0.4:.4f} 0.005", "wrdata core_gate_sweep.txt i(vo)",
                f"dc VO 0 {vdd + 0.2:.4f} 0.01", "wrdata core_drain_sweep.txt i(vo)"]
    sim.progress(f"core at {vgate:.4f} V gate, {vcas:.4f} V cascode: admittance, noise, gate and drain sweeps")
    log = sim.run(point, "core", sim.deck(point, "core at its pins", body, "\n".join(control)))
    id0 = -sim.printed(log, ["i(vo)"])["i(vo)"]

    # drain current: square law over the gate sweep, knee over the drain sweep
    gate = read_wrdata(point.folder / "core_gate_sweep.txt")
    law, law_error = characterise.fit_square_law(gate["v-sweep"], -gate["i(vo)"])
    drain = read_wrdata(point.folder / "core_drain_sweep.txt")
    knee, knee_error = characterise.fit_knee(drain["v-sweep"], -drain["i(vo)"], vdd)
    params = dict(law, **knee, vds0=vdd)
    gm, gd = characterise.drain_jacobian(params, vgate, vdd)
    id_model = float(characterise.drain_current(params, vgate, vdd))
    print(f"core_id_ma = {1e3 * id0:.4f}")
    print(f"core_id_model_ma = {1e3 * id_model:.4f}")
    print(f"core_law_error_pct = {100 * law_error:.3f}")
    print(f"core_knee_error_pct = {100 * knee_error:.3f}")
    if abs(id_model / id0 - 1) > 0.02:
        raise sim.SimulationError(f"fitted drain current {1e3 * id_model:.4f} mA is not within 2% of {1e3 * id0:.4f} mA")

    # admittance matrix, less the drain current's own small-signal part
    runs = {port: read_wrdata(point.folder / f"core_{port}.txt") for port in PORTS}
    freq = runs["r"]["frequency"]
    currents = {drive: {port: -runs[drive][f"i({SOURCES[port].lower()})"] for port in PORTS} for drive in PORTS}
    matrix = characterise.matrix_from_drives(currents)
    centre = centre_index(freq)
    print(f"core_gm_ms = {1e3 * matrix[('o', 'g')][centre].real:.4f}")
    print(f"core_gm_law_ms = {1e3 * gm:.4f}")
    residual = characterise.core_residual(matrix, gm, gd)
    for (row, column), admittance in residual.items():
        params[f"g_{row}{column}"], params[f"c_{row}{column}"] = characterise.admittance_fit(freq, admittance)

    # output noise: drain-source, drain and source parts
    noise = [noise_density(point.folder / f"core_noise_{tag}.txt") for tag in ("out", "src", "both")]
    params["n_os"], params["n_o"], params["n_s"] = characterise.noise_split(*noise)
    print(f"core_noise_out_pa = {1e12 * np.sqrt(noise[0]):.4f}")
    return params


# Banks

def characterise_banks(point, vgate):
    """The gate-source bank as a two-port (GATE and SRC to VSS) and the drain bank as a one-port, at every code.

    SRC swings with about a quarter of the gate-source voltage through Ls, so the
    gate-source bank's parasitics to VSS are kept apart from its GATE-to-SRC branch.
    """
    fit = sim.ac_line(*FIT_MHZ)
    body = f"""
.param code=0
VDD vdd 0 {{vdd}}
{CODE_BITS}
VGSV vdd vdd_gs 0
XGS gate src c3 c2 c1 c0 vdd_gs 0 syltune_gsbank
VG gate 0 dc {vgate:.6f} ac 1
VS src 0 dc 0 ac 0
VDV vdd vdd_d 0
XD out c3 c2 c1 c0 vdd_d 0 0 syltune_dbank
VO out 0 dc {point.vdd:.6f} ac 1
"""
    control = []
    for code in CODES:
        control += [f"alterparam code={code}", "reset", "op", "print i(vgsv) i(vdv)", "destroy all",
                    "alter VG acmag=1", "alter VS acmag=0", fit,
                    f"wrdata bank_code{code}.txt i(vg) i(vs) i(vo)",
                    "alter VG acmag=0", "alter VS acmag=1", fit, f"wrdata bank_src_code{code}.txt i(vg) i(vs)",
                    "destroy all"]
    sim.progress("both banks at all 16 codes")
    log = sim.run(point, "banks", sim.deck(point, "banks at their pins", body, "\n".join(control)))
    supply = sim.printed(log, ["i(vgsv)", "i(vdv)"], times=len(CODES))
    gate = {code: read_wrdata(point.folder / f"bank_code{code}.txt") for code in CODES}
    source = {code: read_wrdata(point.folder / f"bank_src_code{code}.txt") for code in CODES}
    freq = gate[0]["frequency"]

    # branches: GATE to SRC from the mutual admittance, and each pin's own rest to VSS
    branches = {
        "gs": {code: 0.5 * (gate[code]["i(vs)"] + source[code]["i(vg)"]) for code in CODES},
        "gv": {code: -gate[code]["i(vg)"] - gate[code]["i(vs)"] for code in CODES},
        "sv": {code: -source[code]["i(vs)"] - source[code]["i(vg)"] for code in CODES},
        "d": {code: -gate[code]["i(vo)"] for code in CODES},
    }
    params = {}
    for branch, admittances in branches.items():
        base, steps, misfit = characterise.bank_bits(admittances)
        params[f"{branch}_g0"], params[f"{branch}_c0"] = characterise.admittance_fit(freq, base)
        for bit, step in enumerate(steps):
            params[f"{branch}_gbit{bit}"], params[f"{branch}_cbit{bit}"] = characterise.admittance_fit(freq, step)
        print(f"bank_{branch}_code0_ff = {1e15 * params[f'{branch}_c0']:.3f}")
        print(f"bank_{branch}_lsb_ff = {1e15 * params[f'{branch}_cbit0']:.3f}")
        print(f"bank_{branch}_superposition_error_pct = {100 * misfit:.4f}")

    # supply current of the hold resistors, into SRC for the gate-source bank
    for bank, current in (("gs", "i(vgsv)"), ("d", "i(vdv)")):
        base, steps, misfit = characterise.bank_bits(dict(zip(CODES, supply[current])), relative=False)
        params[f"{bank}_ivdd0"] = float(base.real)
        for bit, step in enumerate(steps):
            params[f"{bank}_ivdd{bit + 1}"] = float(step.real)
        print(f"bank_{bank}_supply_code15_ua = {1e6 * supply[current][-1]:.4f}")
        print(f"bank_{bank}_supply_misfit_ua = {1e6 * misfit:.4f}")
    return params


# Model against transistors

def compare(point, model):
    sweep = sim.ac_line(*SWEEP_MHZ)
    runs = {}
    for kind, parameters in (("transistors", None), ("model", model)):
        # supply at code 7, as on the power bench
        control = [f"alterparam code={POWER_CODE}", "reset", "op", "print i(vdd)", "destroy all"]
        for code in CODES:
            control += [f"alterparam code={code}", "reset", sweep, f"wrdata {kind}_code{code}.txt v(out) v(in)",
                        "destroy all"]
        body = ".param code=0\n" + sim.testbench("{code}", model=parameters)
        sim.progress(f"{kind}: 16 codes on the board")
        log = sim.run(point, kind, sim.deck(point, f"{kind} on the board", body, "\n".join(control),
                                             osdi=parameters is not None))
        runs[kind] = {code: read_wrdata(point.folder / f"{kind}_code{code}.txt") for code in CODES}
        supply = -point.vdd * sim.printed(log, ["i(vdd)"])["i(vdd)"]
        print(f"supply{'' if parameters else '_transistors'}_mw = {1e3 * supply:.4f}")

    # peak gain and frequency at every code
    peaks = {}
    for kind, records in runs.items():
        peaks[kind] = [measure.gain_peak(records[code]["frequency"] / 1e6, 20 * np.log10(np.abs(records[code]["v(out)"])))
                       for code in CODES]
    gain_error = [model_peak[1] - peak[1] for peak, model_peak in zip(peaks["transistors"], peaks["model"])]
    freq_error = [model_peak[0] - peak[0] for peak, model_peak in zip(peaks["transistors"], peaks["model"])]
    for code in CODES:
        print(f"peak_gain_error_code{code}_db = {gain_error[code]:.4f}")
    worst = int(np.argmax(np.abs(gain_error)))
    print(f"peak_gain_error_db = {abs(gain_error[worst]):.4f}")
    print(f"peak_gain_error_worst_code = {worst}")
    print(f"peak_freq_error_mhz = {max(abs(error) for error in freq_error):.4f}")

    # noise figure at the code whose peak lies nearest each target
    transistor_peaks = np.array([peak[0] for peak in peaks["transistors"]])
    errors = []
    for target in NOISE_TARGETS_MHZ:
        code = int(np.argmin(np.abs(transistor_peaks - target)))
        figures = {}
        for kind, parameters in (("transistors", None), ("model", model)):
            tag = f"{kind}_nf{target}"
            control = [f"noise v(out) vemf lin 2 {target}e6 {target + 1e-4}e6 1", "setplot noise1",
                       f"wrdata {tag}_noise.txt onoise_spectrum", "destroy all",
                       f"ac lin 2 {target}e6 {target + 1e-4}e6", f"wrdata {tag}_gain.txt v(out)"]
            body = sim.testbench(code, model=parameters)
            sim.run(point, tag, sim.deck(point, f"{kind} noise at {target} MHz", body, "\n".join(control),
                                         osdi=parameters is not None))
            onoise = read_wrdata(point.folder / f"{tag}_noise.txt")["onoise_spectrum"][0]
            gain = abs(read_wrdata(point.folder / f"{tag}_gain.txt")["v(out)"][0])
            figures[kind] = float(measure.noise_figure_db(onoise, gain))
        print(f"nf_{target}_code{code}_db = {figures['transistors']:.4f}")
        print(f"nf_{target}_code{code}_model_db = {figures['model']:.4f}")
        errors.append(figures["model"] - figures["transistors"])
    print(f"nf_error_db = {max(abs(error) for error in errors):.4f}")


def main():
    point = sim.Point.from_environment()
    bias, vgate, vcas = characterise_bias(point)
    model = dict(characterise_core(point, vgate, vcas))
    model.update(bias)
    model.update(characterise_banks(point, vgate))
    model.update(route_loads())
    header = f"* model parameters written by benches/model.py at {point.corner}\n"
    (point.folder / "model_parameters.txt").write_text(header + "".join(f"{name} = {value:.8e}\n"
                                                                         for name, value in model.items()))
    compare(point, model)


if __name__ == "__main__":
    main()
