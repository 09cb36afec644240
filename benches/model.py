"""Model bench: characterise the blocks at their pins, then the Verilog-A model against the transistors."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from syltune import characterise, linearity, measure, netlist, recovery, routes, sim, tester, twotone  # noqa: E402
from syltune.characterise import PORTS  # noqa: E402
from syltune.spicedata import read_wrdata  # noqa: E402

FIT_MHZ = (235.0, 400.0, 5.0)
CENTRE_MHZ = 315.0
SWEEP_MHZ = (235.0, 400.0, 0.25)
IIP3_TARGET_MHZ = 315
CODES = range(16)
POWER_CODE = 7
SOURCES = {"r": "VR", "g": "VG", "s": "VS", "o": "VO", "c": "VC"}

# supply sweep of the supply rows, and the grid of the drain current's mixed terms
SUPPLY_TOP_V = 1.98
SUPPLY_STEP_V = 0.02
GRID_GATE_V = (0.05, 0.01)
GRID_DRAIN_V = (0.5, 0.05)

# The low cascode sweeps hold the drain, and RL's supply with it, at half the
# supply, where a low supply leaves M2's gate near its threshold, the second of
# them with the gate raised as the starved reference raises it there.
CASCODE_LOW_DRAIN = 0.5
CASCODE_GATE_STEP_V = 0.15

# code pin and RXEN sweeps for where the switches turn on, and the low grid
# that reads M2's gate switches
CODE_STEP_V = 0.05
ENABLE_STEP_V = 0.02
HOLD_SWEEP_V = (0.1, 0.05)
LOW_MHZ = (1.0, 10.0, 1.0)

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

# board word that holds RXEN low for the whole run
BLANK_THROUGHOUT = "rxen_rise=1"

# supply ramp and reading windows of the power bench (benches/power.sp)
RAMP = "VDD vdd 0 pwl(0 0 1u {vdd})"
RAMP_STOP_US = 30.0
WINDOWS_US = {"start": (20.0, 20.0), "a": (18.0, 20.0), "b": (23.0, 25.0), "c": (28.0, 30.0)}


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
    """The top cell's route capacitors, which belong to no block.

    A coupling between two of the signal nets keeps its own parameter; any
    other counts as a load to VSS on each net that the model carries.
    """
    text = (sim.ROOT / "spice" / "syltune_lna_routed.spice").read_text()
    grounds = {"RFIN": "cw_rfin", "GATE": "cw_gate", "SRC": "cw_src", "OUT": "cw_out", "VCAS": "cw_vcas",
               "VCAS2": "cw_vcas2", "VHOLD": "cw_vhold"}
    pairs = {("GATE", "RFIN"): "cc_rfin_gate", ("GATE", "SRC"): "cc_gate_src", ("GATE", "OUT"): "cc_gate_out",
             ("OUT", "RFIN"): "cc_rfin_out", ("OUT", "SRC"): "cc_src_out"}
    loads = dict.fromkeys([*grounds.values(), *pairs.values()], 0.0)
    cells = netlist.subcircuits(text)
    if "syltune_lna" not in cells:
        raise sim.SimulationError("the routed top netlist defines no syltune_lna")
    found = routes.capacitors(cells["syltune_lna"][1])
    for (first, second), farads in found.items():
        first, second = sorted((first.upper(), second.upper()))
        if (first, second) in pairs:
            loads[pairs[first, second]] += farads
            continue
        for net in (first, second):
            if net in grounds:
                loads[grounds[net]] += farads
    if not found:
        raise sim.SimulationError("the routed top netlist holds no route capacitors")
    return loads


def dc_sweep(path, names):
    """A DC sweep record, with every named vector present."""
    record = read_wrdata(path)
    for name in names:
        if name not in record:
            raise sim.SimulationError(f"{path.name} holds no {name}")
    return record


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
    steps = int(round(SUPPLY_TOP_V / SUPPLY_STEP_V))
    control = ["op", "print v(iref) v(gate) v(vcas) i(vir) i(vbv)",
               "alter VPI acmag=1", fit, "wrdata bias_i.txt i(vpi) i(vpg)",
               "alter VPI acmag=0", "alter VPG acmag=1", fit, "wrdata bias_g.txt i(vpi) i(vpg)",
               "alter VPG acmag=0", "alter VPC acmag=1", fit, "wrdata bias_c.txt i(vpc)", "alter VPC acmag=0",
               "destroy all", f"noise v(nz) VPG lin 2 {CENTRE_MHZ}e6 {CENTRE_MHZ + 1e-4}e6 1",
               "setplot noise1", "wrdata bias_noise.txt onoise_spectrum", "destroy all",
               f"dc VDD 0 {steps * SUPPLY_STEP_V:.4f} {SUPPLY_STEP_V}", "wrdata bias_supply.txt v(vcas) i(vbv)"]
    sim.progress("bias block: operating point, admittance at IREF and GATE, gate noise, supply sweep")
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

    # cascode gate divider over the supply sweep
    supply = dc_sweep(point.folder / "bias_supply.txt", ["v-sweep", "v(vcas)", "i(vbv)"])
    g_rv, g_rd, divider_error = characterise.fit_divider(supply["v-sweep"], supply["v(vcas)"], supply["i(vbv)"])
    params = {"viref0": op["v(iref)"], "g_iref": g_iref, "c_iref": c_iref,
              "g_feed": g_feed, "c_feed": c_feed, "g_gbias": g_gbias, "c_gbias": c_gbias,
              "n_gate": noise_density(point.folder / "bias_noise.txt"),
              "vcas0": op["v(vcas)"], "g_vcas": g_vcas, "c_vcas": c_vcas, "g_rv": g_rv, "g_rd": g_rd}
    print(f"bias_gate_v = {op['v(gate)']:.5f}")
    print(f"bias_vcas_v = {op['v(vcas)']:.5f}")
    print(f"bias_iref_ua = {1e6 * op['i(vir)']:.4f}")
    print(f"bias_supply_ua = {1e6 * op['i(vbv)']:.4f}")
    print(f"bias_feed_kohm = {1e-3 / g_feed:.4f}")
    print(f"bias_cascode_upper_kohm = {1e-3 / g_rv:.4f}")
    print(f"bias_cascode_lower_kohm = {1e-3 / g_rd:.4f}")
    print(f"bias_divider_error_pct = {100 * divider_error:.3f}")
    return params, op["v(gate)"], op["v(vcas)"], op["i(vir)"]


# Core

def characterise_core(point, vgate, vcas):
    fit = sim.ac_line(*FIT_MHZ)
    vdd = point.vdd
    body = f"""
VDD vdd 0 {{vdd}}
XC rfin gate src out vdec vcas vdd 0 syltune_core
VCV vdec 0 dc {vcas:.6f} ac 0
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
    control += ["alter VCV acmag=1", fit, "wrdata core_decoupling.txt i(vcv)", "alter VCV acmag=0"]
    for tag, node in (("out", "no"), ("src", "ns"), ("both", "na")):
        control += ["destroy all", f"noise v({node}) VG lin 2 {CENTRE_MHZ}e6 {CENTRE_MHZ + 1e-4}e6 1",
                    "setplot noise1", f"wrdata core_noise_{tag}.txt onoise_spectrum"]
    control += ["destroy all",
                f"dc VG {vgate - 0.3:.4f} {vgate + 0.4:.4f} 0.005", "wrdata core_gate_sweep.txt i(vo)",
                f"dc VO 0 {vdd + 0.2:.4f} 0.01", "wrdata core_drain_sweep.txt i(vo)",
                f"dc VC 0 {vdd:.4f} 0.01", "wrdata core_cascode_sweep.txt i(vo)",
                "dc VS -0.02 0.02 0.001", "wrdata core_source_sweep.txt i(vo)",
                f"alter VDD = {CASCODE_LOW_DRAIN * vdd:.6f}", f"alter VO = {CASCODE_LOW_DRAIN * vdd:.6f}",
                f"dc VC 0 {vdd:.4f} 0.01", "wrdata core_cascode_low_sweep.txt i(vo)",
                f"alter VG = {vgate + CASCODE_GATE_STEP_V:.6f}",
                f"dc VC 0 {vdd:.4f} 0.01", "wrdata core_cascode_gate_sweep.txt i(vo)",
                f"alter VG = {vgate:.6f}", f"alter VDD = {vdd:.6f}", f"alter VO = {vdd:.6f}"]

    # the grid: a drain sweep at each gate voltage
    span, step = GRID_GATE_V
    gates = vgate + np.arange(-span, span + step / 2, step)
    for index, gate in enumerate(gates):
        control += [f"alter VG = {gate:.6f}", f"dc VO {vdd - GRID_DRAIN_V[0]:.4f} {vdd + GRID_DRAIN_V[0]:.4f} "
                    f"{GRID_DRAIN_V[1]}", f"wrdata core_grid{index}.txt i(vo)"]
    control += [f"alter VG = {vgate:.6f}"]
    sim.progress(f"core at {vgate:.4f} V gate, {vcas:.4f} V on M2's gate: admittance, noise, DC sweeps and grid")
    log = sim.run(point, "core", sim.deck(point, "core at its pins", body, "\n".join(control)))
    id0 = -sim.printed(log, ["i(vo)"])["i(vo)"]

    # drain current: square law over the gate sweep, knee over the drain sweep
    gate = dc_sweep(point.folder / "core_gate_sweep.txt", ["v-sweep", "i(vo)"])
    law, law_error = characterise.fit_square_law(gate["v-sweep"], -gate["i(vo)"])
    drain = dc_sweep(point.folder / "core_drain_sweep.txt", ["v-sweep", "i(vo)"])
    knee, knee_error = characterise.fit_knee(drain["v-sweep"], -drain["i(vo)"], vdd)
    params = dict(law, **knee, vds0=vdd, vgs0=vgate, vcs0=vcas)

    # cascode gate's pull and cut-off, at the bias and at a low drain, then the body effect from the source's slope
    cascode = []
    low = CASCODE_LOW_DRAIN * vdd
    for gate, drain, name in ((vgate, vdd, "core_cascode_sweep.txt"), (vgate, low, "core_cascode_low_sweep.txt"),
                              (vgate + CASCODE_GATE_STEP_V, low, "core_cascode_gate_sweep.txt")):
        record = dc_sweep(point.folder / name, ["v-sweep", "i(vo)"])
        cascode.append((gate, drain, record["v-sweep"], -record["i(vo)"]))
    found, cascode_error = characterise.fit_cascode(cascode, params)
    params.update(found)
    source = dc_sweep(point.folder / "core_source_sweep.txt", ["v-sweep", "i(vo)"])
    slope = float(np.polyfit(source["v-sweep"], -source["i(vo)"], 1)[0])
    drain_part = characterise.drain_admittance(params, vgate, vdd, vcas)
    params["eta"] = (drain_part[("o", "s")] - slope) / drain_part[("o", "g")]

    # mixed and single terms from the grid
    x, y, current = [], [], []
    for index, gate_v in enumerate(gates):
        record = dc_sweep(point.folder / f"core_grid{index}.txt", ["v-sweep", "i(vo)"])
        x.append(np.full(record["v-sweep"].size, gate_v - vgate))
        y.append(record["v-sweep"] - vdd)
        current.append(-record["i(vo)"])
    mixed, measured = characterise.fit_mixed(np.concatenate(x), np.concatenate(y), np.concatenate(current), params)
    params.update(mixed)
    model_terms = characterise.polynomial_terms(np.concatenate(x), np.concatenate(y),
                                                characterise.drain_current(params, vgate + np.concatenate(x),
                                                                           vdd + np.concatenate(y)))

    id_model = float(characterise.drain_current(params, vgate, vdd))
    print(f"core_id_ma = {1e3 * id0:.4f}")
    print(f"core_id_model_ma = {1e3 * id_model:.4f}")
    print(f"core_law_error_pct = {100 * law_error:.3f}")
    print(f"core_knee_error_pct = {100 * knee_error:.3f}")
    print(f"core_cascode_error_pct = {100 * cascode_error:.3f}")
    print(f"core_cascode_dibl = {params['dibl']:.4f}")
    print(f"core_cascode_cut_gate = {params['cut_gate']:.4f}")
    print(f"core_body_factor = {params['eta']:.4f}")
    for (i, j), value in measured.items():
        if i + j >= 2:
            print(f"core_term{i}{j} = {value:.5e}")
            print(f"core_term{i}{j}_model = {model_terms[(i, j)]:.5e}")
    if abs(id_model / id0 - 1) > 0.02:
        raise sim.SimulationError(f"fitted drain current {1e3 * id_model:.4f} mA is not within 2% of {1e3 * id0:.4f} mA")

    # admittance matrix, less the drain current's own small-signal part
    runs = {port: read_wrdata(point.folder / f"core_{port}.txt") for port in PORTS}
    freq = runs["r"]["frequency"]
    currents = {drive: {port: -runs[drive][f"i({SOURCES[port].lower()})"] for port in PORTS} for drive in PORTS}
    matrix = characterise.matrix_from_drives(currents)
    centre = centre_index(freq)
    print(f"core_gm_ms = {1e3 * matrix[('o', 'g')][centre].real:.4f}")
    print(f"core_gm_law_ms = {1e3 * drain_part[('o', 'g')]:.4f}")
    residual = characterise.core_residual(matrix, characterise.drain_admittance(params, vgate, vdd, vcas))
    for (row, column), admittance in residual.items():
        params[f"g_{row}{column}"], params[f"c_{row}{column}"] = characterise.admittance_fit(freq, admittance)

    # VCAS's decoupling, which the core holds apart from M2's gate
    params["g_cv"], params["c_cv"] = characterise.admittance_fit(
        freq, -read_wrdata(point.folder / "core_decoupling.txt")["i(vcv)"])
    print(f"core_vcas_decoupling_pf = {1e12 * params['c_cv']:.4f}")

    # output noise: drain-source, drain and source parts
    noise = [noise_density(point.folder / f"core_noise_{tag}.txt") for tag in ("out", "src", "both")]
    params["n_os"], params["n_o"], params["n_s"] = characterise.noise_split(*noise)
    print(f"core_noise_out_pa = {1e12 * np.sqrt(noise[0]):.4f}")
    return params


# Banks

def characterise_banks(point, vgate, hold):
    """The gate-source bank as a two-port (GATE and SRC to VSS), the drain bank as one (OUT and VSSD), at every code.

    SRC swings with about a quarter of the gate-source voltage through Ls, so the
    gate-source bank's parasitics to VSS are kept apart from its GATE-to-SRC branch.
    The drain bank's ground is its own pin, so its parasitics are kept apart the same way.
    Both banks' hold resistors end at VHOLD, fed here from the blank cell's divider as
    fitted (hold: its upper and lower conductances) and held at AC ground as its
    decoupling holds it.
    """
    fit = sim.ac_line(*FIT_MHZ)
    vdd = point.vdd
    body = f"""
.param code=0
VDD vdd 0 {{vdd}}
{CODE_BITS}
VHT thevenin 0 dc {vdd * hold[0] / (hold[0] + hold[1]):.6f}
RHT thevenin vhold {1 / (hold[0] + hold[1]):.6f}
CHT vhold 0 1
VGSV vhold vhold_gs 0
XGS gate src c3 c2 c1 c0 vhold_gs 0 syltune_gsbank
VG gate 0 dc {vgate:.6f} ac 1
VS src 0 dc 0 ac 0
VDV vhold vhold_d 0
XD out c3 c2 c1 c0 vhold_d vdd 0 vssd syltune_dbank
VO out 0 dc {vdd:.6f} ac 1
VSD vssd 0 dc 0 ac 0
"""
    control = []
    for code in CODES:
        control += [f"alterparam code={code}", "reset", "op", "print i(vgsv) i(vdv) v(vhold)", "destroy all",
                    "alter VG acmag=1", "alter VS acmag=0", "alter VO acmag=1", "alter VSD acmag=0", fit,
                    f"wrdata bank_code{code}.txt i(vg) i(vs) i(vo) i(vsd)",
                    "alter VG acmag=0", "alter VS acmag=1", "alter VO acmag=0", "alter VSD acmag=1", fit,
                    f"wrdata bank_src_code{code}.txt i(vg) i(vs) i(vo) i(vsd)",
                    "destroy all"]

    # the hold voltage between its ends at code 0, every unit off
    thevenin = vdd * hold[0] / (hold[0] + hold[1])
    holds = np.arange(HOLD_SWEEP_V[0], vdd + HOLD_SWEEP_V[1] / 2, HOLD_SWEEP_V[1])
    control += ["alterparam code=0", "reset", "alter VG acmag=1", "alter VS acmag=0", "alter VO acmag=1",
                "alter VSD acmag=0"]
    for level in holds:
        control += [f"alter VHT = {level:.4f}", f"ac lin 1 {CENTRE_MHZ}e6 {CENTRE_MHZ}e6",
                    "print imag(i(vg)) imag(i(vs)) imag(i(vsd))", "destroy all"]
    control += [f"alter VHT = {thevenin:.6f}"]

    # one bit's pin between the levels, the other bits off
    levels = np.arange(0.0, vdd + CODE_STEP_V / 2, CODE_STEP_V)
    control += ["alterparam code=0", "reset", "alter VG acmag=1", "alter VS acmag=0", "alter VO acmag=1",
                "alter VSD acmag=0"]
    for level in levels:
        control += [f"alter VC3 = {level:.4f}", f"ac lin 1 {CENTRE_MHZ}e6 {CENTRE_MHZ}e6",
                    "print imag(i(vs)) imag(i(vsd))", "destroy all"]
    sim.progress("both banks at all 16 codes, and the MSB's pin between the levels")
    log = sim.run(point, "banks", sim.deck(point, "banks at their pins", body, "\n".join(control)))
    supply = sim.printed(log, ["i(vgsv)", "i(vdv)", "v(vhold)"], times=len(CODES))
    sweeps = sim.printed(log, ["imag(i(vs))", "imag(i(vsd))"], times=len(holds) + len(levels))
    sweeps.update(sim.printed(log, ["imag(i(vg))"], times=len(holds)))
    switching = {name: sweeps[name][len(holds):] for name in ("imag(i(vs))", "imag(i(vsd))")}
    gate = {code: read_wrdata(point.folder / f"bank_code{code}.txt") for code in CODES}
    source = {code: read_wrdata(point.folder / f"bank_src_code{code}.txt") for code in CODES}
    freq = gate[0]["frequency"]

    # branches: between the two pins from the mutual admittance, and each pin's own rest
    branches = {
        "gs": {code: 0.5 * (gate[code]["i(vs)"] + source[code]["i(vg)"]) for code in CODES},
        "gv": {code: -gate[code]["i(vg)"] - gate[code]["i(vs)"] for code in CODES},
        "sv": {code: -source[code]["i(vs)"] - source[code]["i(vg)"] for code in CODES},
        "d": {code: 0.5 * (gate[code]["i(vsd)"] + source[code]["i(vo)"]) for code in CODES},
        "dv": {code: -gate[code]["i(vo)"] - gate[code]["i(vsd)"] for code in CODES},
        "dd": {code: -source[code]["i(vsd)"] - source[code]["i(vo)"] for code in CODES},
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

    # check that each bank's noise matrix stays positive at every code
    for bank, pair in (("gs", ("gs", "gv", "sv")), ("d", ("d", "dv", "dd"))):
        worst = np.inf
        for code in CODES:
            bits = [(code >> bit) & 1 for bit in range(4)]
            mutual, first, second = (params[f"{name}_g0"] + sum(on * params[f"{name}_gbit{bit}"]
                                                                 for bit, on in enumerate(bits)) for name in pair)
            matrix = np.array([[mutual + first, -mutual], [-mutual, mutual + second]])
            worst = min(worst, float(np.min(np.linalg.eigvalsh(matrix))))
        print(f"bank_{bank}_noise_matrix_min_us = {1e6 * worst:.4f}")
        if worst < 0:
            raise sim.SimulationError(f"the {bank} bank's conductance matrix has a negative eigenvalue "
                                      f"({1e6 * worst:.4f} uS), so it cannot carry thermal noise")

    # hold resistors, as conductances from VHOLD through the on switches
    vhold = np.asarray(supply["v(vhold)"])
    if np.any(vhold <= 0):
        raise sim.SimulationError("VHOLD sits at or below VSS, so the hold conductances cannot be read")
    for bank, current in (("gs", "i(vgsv)"), ("d", "i(vdv)")):
        conductance = np.asarray(supply[current]) / vhold
        base, steps, misfit = characterise.bank_bits(dict(zip(CODES, conductance)), relative=False)
        params[f"{bank}_hold0"] = max(float(base.real), 0.0)
        for bit, step in enumerate(steps):
            params[f"{bank}_hold{bit + 1}"] = float(step.real)
        print(f"bank_{bank}_hold_code15_ua = {1e6 * supply[current][-1]:.4f}")
        print(f"bank_{bank}_hold_misfit_us = {1e6 * misfit:.4f}")
    print(f"bank_vhold_code0_v = {vhold[0]:.4f}")
    print(f"bank_vhold_code15_v = {vhold[-1]:.4f}")

    # off units' junctions against the hold voltage, and how far their inner
    # nodes follow the pin: a unit's step over its step and off capacitance
    omega = 2 * np.pi * CENTRE_MHZ * 1e6
    off = {"gs": -(np.asarray(sweeps["imag(i(vg))"][:len(holds)]) + np.asarray(sweeps["imag(i(vs))"][:len(holds)])),
           "d": np.asarray(sweeps["imag(i(vsd))"][:len(holds)])}
    for bank, values in off.items():
        try:
            (_, scale, built_in, grading), error = characterise.fit_junction(holds, values / omega)
        except characterise.CharacterisationError as fault:
            raise sim.SimulationError(f"{bank} bank's off units: {fault}") from None
        unit = scale / (2**characterise.BITS - 1)
        resting = float(characterise.junction_law(vhold[0], 0.0, unit, built_in, grading))
        params[f"{bank}_cj"], params[f"{bank}_pb"], params[f"{bank}_mj"] = unit, built_in, grading
        params[f"{bank}_kn"] = params[f"{bank}_cbit0"] / (params[f"{bank}_cbit0"] + resting)
        print(f"bank_{bank}_junction_unit_ff = {1e15 * resting:.4f}")
        print(f"bank_{bank}_junction_grading = {grading:.4f}")
        print(f"bank_{bank}_junction_error_pct = {100 * error:.3f}")
        print(f"bank_{bank}_inner_follow = {params[f'{bank}_kn']:.4f}")

    # where the switches turn on, from the MSB's capacitance step
    for bank, name in (("gs", "imag(i(vs))"), ("d", "imag(i(vsd))")):
        values = np.asarray(switching[name])
        fraction = (values - values[0]) / (values[-1] - values[0])
        params[f"{bank}_von"], params[f"{bank}_vwidth"], error = characterise.fit_switching(levels, fraction)
        print(f"bank_{bank}_switch_on_v = {params[f'{bank}_von']:.4f}")
        print(f"bank_{bank}_switch_width_v = {params[f'{bank}_vwidth']:.4f}")
        print(f"bank_{bank}_switch_error_pct = {100 * error:.3f}")
    return params


# Blank cell

def characterise_blank(point, vgate, vcas):
    """The receive enable's cell at its pins, in receive and in blank, and its hold divider.

    The blank unit is a two-port like the gate-source bank. The pass to M2's gate and the
    pull-down are read at low frequency, where their conductances stand well clear of the
    cell's junctions. M2's gate rests at VCAS in receive and at VSS in blank.
    """
    fit = sim.ac_line(*FIT_MHZ)
    low = sim.ac_line(*LOW_MHZ)
    vdd = point.vdd

    # hold divider over a supply sweep, with the receive enable at the supply
    steps = int(round(SUPPLY_TOP_V / SUPPLY_STEP_V))
    body = """
VDD vdd 0 {vdd}
VBV vdd vddb 0
ERX rxen 0 vdd 0 1
XBL rxen 0 0 0 vhold vddb 0 syltune_blank
"""
    control = [f"dc VDD 0 {steps * SUPPLY_STEP_V:.4f} {SUPPLY_STEP_V}", "wrdata blank_supply.txt v(vhold) i(vbv)"]
    sim.progress("blank cell: hold divider over the supply")
    sim.run(point, "blank_supply", sim.deck(point, "blank cell supply sweep", body, "\n".join(control)))
    supply = dc_sweep(point.folder / "blank_supply.txt", ["v-sweep", "v(vhold)", "i(vbv)"])
    g_hu, g_hd, hold_error = characterise.fit_divider(supply["v-sweep"], supply["v(vhold)"], supply["i(vbv)"])
    vhold = vdd * g_hu / (g_hu + g_hd)

    # both modes, then the enable between the levels
    body = f"""
.param level={{vdd}} cas2={vcas:.6f}
VDD vdd 0 {{vdd}}
VRX rxen 0 dc {{level}}
XBL rxen gate vcas vcas2 vhold vdd 0 syltune_blank
VG gate 0 dc {vgate:.6f} ac 0
VS src 0 dc 0 ac 0
VC vcas 0 dc {vcas:.6f} ac 0
VC2 vcas2 0 dc {{cas2}} ac 0
VH vhold 0 dc {vhold:.6f} ac 0
"""
    control = []
    for mode, level, cas2 in (("receive", vdd, vcas), ("blank", 0.0, 0.0)):
        control += [f"alterparam level={level:.6f}", f"alterparam cas2={cas2:.6f}", "reset"]
        for source, grid, tag, currents in (("VG", fit, "g", "i(vg) i(vs)"), ("VS", fit, "s", "i(vg) i(vs)"),
                                            ("VC", low, "c", "i(vc) i(vc2)"), ("VC2", low, "c2", "i(vc) i(vc2)"),
                                            ("VH", fit, "h", "i(vh)")):
            control += [f"alter {source} acmag=1", grid, f"wrdata blank_{mode}_{tag}.txt {currents}",
                        f"alter {source} acmag=0", "destroy all"]
    levels = np.arange(0.0, vdd + ENABLE_STEP_V / 2, ENABLE_STEP_V)
    control += [f"alterparam level={vdd:.6f}", f"alterparam cas2={vcas:.6f}", "reset"]
    for level in levels:
        control += [f"alter VRX = {level:.4f}",
                    "alter VG acmag=1", f"ac lin 1 {CENTRE_MHZ}e6 {CENTRE_MHZ}e6", "print imag(i(vg))",
                    "destroy all", "alter VG acmag=0",
                    "alter VC2 acmag=1", f"ac lin 1 {LOW_MHZ[0]}e6 {LOW_MHZ[0]}e6", "print real(i(vc))",
                    "destroy all", "alter VC2 acmag=0"]
    sim.progress("blank cell: receive and blank at its pins, and RXEN between the levels")
    log = sim.run(point, "blank", sim.deck(point, "blank cell at its pins", body, "\n".join(control)))
    switching = sim.printed(log, ["imag(i(vg))", "real(i(vc))"], times=len(levels))

    params = {"g_hu": g_hu, "g_hd": g_hd, "vdd0": vdd}
    for mode, suffix in (("receive", "rx"), ("blank", "bl")):
        gate = read_wrdata(point.folder / f"blank_{mode}_g.txt")
        source = read_wrdata(point.folder / f"blank_{mode}_s.txt")
        freq = gate["frequency"]
        branches = {"bgs": 0.5 * (gate["i(vs)"] + source["i(vg)"]),
                    "bgv": -gate["i(vg)"] - gate["i(vs)"],
                    "bsv": -source["i(vs)"] - source["i(vg)"]}
        for branch, admittance in branches.items():
            params[f"{branch}_g{suffix}"], params[f"{branch}_c{suffix}"] = characterise.admittance_fit(freq,
                                                                                                       admittance)

        # M2's gate: the pass from the mutual admittance, the pull-down from the rest
        cascode = read_wrdata(point.folder / f"blank_{mode}_c.txt")
        gate2 = read_wrdata(point.folder / f"blank_{mode}_c2.txt")
        slow = gate2["frequency"]
        params[f"g_pass_{suffix}"] = max(characterise.admittance_fit(slow, gate2["i(vc)"])[0], 0.0)
        pull, capacitance = characterise.admittance_fit(slow, -gate2["i(vc2)"] - gate2["i(vc)"])
        params[f"g_pull_{suffix}"] = max(pull, 0.0)
        if mode == "receive":
            params["c_vcas2"] = capacitance
            params["c_pass"] = characterise.admittance_fit(slow, -cascode["i(vc)"] - cascode["i(vc2)"])[1]
            hold = read_wrdata(point.folder / f"blank_{mode}_h.txt")
            params["c_hold"] = characterise.admittance_fit(hold["frequency"], -hold["i(vh)"])[1]

    # where RXEN turns the nfets and the pfet to receive
    for name, key in (("imag(i(vg))", "bl"), ("real(i(vc))", "pass")):
        values = np.asarray(switching[name])
        if abs(values[-1] - values[0]) < 1e-12:
            raise sim.SimulationError(f"{name} does not move with RXEN, so its switching point cannot be fitted")
        fraction = (values - values[0]) / (values[-1] - values[0])
        params[f"{key}_von"], params[f"{key}_vwidth"], error = characterise.fit_switching(levels, fraction)
        print(f"blank_{key}_switch_on_v = {params[f'{key}_von']:.4f}")
        print(f"blank_{key}_switch_width_v = {params[f'{key}_vwidth']:.4f}")
        print(f"blank_{key}_switch_error_pct = {100 * error:.3f}")

    print(f"blank_unit_blank_pf = {1e12 * params['bgs_cbl']:.4f}")
    print(f"blank_unit_receive_ff = {1e15 * params['bgs_crx']:.4f}")
    print(f"blank_unit_receive_us = {1e6 * params['bgs_grx']:.4f}")
    print(f"blank_pass_receive_kohm = {1e-3 / max(params['g_pass_rx'], 1e-12):.4f}")
    print(f"blank_pass_blank_us = {1e6 * params['g_pass_bl']:.6f}")
    print(f"blank_pull_blank_kohm = {1e-3 / max(params['g_pull_bl'], 1e-12):.4f}")
    print(f"blank_vcas2_ff = {1e15 * params['c_vcas2']:.4f}")
    print(f"blank_hold_upper_kohm = {1e-3 / g_hu:.4f}")
    print(f"blank_hold_lower_kohm = {1e-3 / g_hd:.4f}")
    print(f"blank_hold_divider_error_pct = {100 * hold_error:.3f}")
    print(f"blank_hold_decoupling_pf = {1e12 * params['c_hold']:.4f}")
    print(f"blank_vhold_open_v = {vhold:.4f}")
    return params


def characterise_all(point):
    """Every block at its pins, as the model's instance parameters."""
    bias, vgate, vcas, iref = characterise_bias(point)
    model = dict(characterise_core(point, vgate, vcas))
    model.update(bias)

    # mirror: the drain law with the replica's drain at IREF, over the ratio, and
    # what is left of the measured admittances
    mirror = dict(model)
    for name in ("id0", "eta"):
        mirror.pop(name)
    viref0 = bias["viref0"]
    model["ratio"] = float(characterise.drain_current(mirror, viref0, viref0, vcas)) / iref
    step = 1e-5
    mirror_slope = float((characterise.drain_current(mirror, viref0 + step, viref0 + step, vcas)
                          - characterise.drain_current(mirror, viref0 - step, viref0 - step, vcas)) / (2 * step))
    model["g_iref"] = bias["g_iref"] - mirror_slope / model["ratio"]
    model["g_vcas"] = bias["g_vcas"] - bias["g_rv"] - bias["g_rd"]
    print(f"bias_mirror_ratio = {model['ratio']:.4f}")

    blank = characterise_blank(point, vgate, vcas)
    model.update(blank)
    model.update(characterise_banks(point, vgate, (blank["g_hu"], blank["g_hd"])))
    model.update(route_loads())
    header = f"* model parameters written by benches/model.py at {point.corner}\n"
    (point.folder / "model_parameters.txt").write_text(header + "".join(f"{name} = {value:.8e}\n"
                                                                         for name, value in model.items()))
    return model


# Model against transistors

def compare(point, model):
    sweep = sim.ac_line(*SWEEP_MHZ)
    runs = {}
    for kind, parameters in (("transistors", None), ("model", model)):
        control = []
        for code in CODES:
            control += [f"alterparam code={code}", "reset", sweep, f"wrdata {kind}_code{code}.txt v(out) v(in)",
                        "destroy all"]
        body = ".param code=0\n" + sim.testbench("{code}", model=parameters)
        sim.progress(f"{kind}: 16 codes on the board")
        sim.run(point, kind, sim.deck(point, f"{kind} on the board", body, "\n".join(control),
                                      osdi=parameters is not None))
        runs[kind] = {code: read_wrdata(point.folder / f"{kind}_code{code}.txt") for code in CODES}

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

    # noise figure of every code at its own gain peak on the transistors
    figures = {}
    for kind, parameters in (("transistors", None), ("model", model)):
        control = []
        for code in CODES:
            freq = peaks["transistors"][code][0]
            control += [f"alterparam code={code}", "reset",
                        f"noise v(out) vemf lin 2 {freq:.6f}e6 {freq + 1e-4:.6f}e6 1", "setplot noise1",
                        f"wrdata {kind}_nf_code{code}_noise.txt onoise_spectrum", "destroy all",
                        f"ac lin 2 {freq:.6f}e6 {freq + 1e-4:.6f}e6", f"wrdata {kind}_nf_code{code}_gain.txt v(out)",
                        "destroy all"]
        body = ".param code=0\n" + sim.testbench("{code}", model=parameters)
        sim.progress(f"{kind}: noise figure of 16 codes at their peaks")
        sim.run(point, f"{kind}_nf", sim.deck(point, f"{kind} noise at every code", body, "\n".join(control),
                                              osdi=parameters is not None))
        figures[kind] = []
        for code in CODES:
            onoise = read_wrdata(point.folder / f"{kind}_nf_code{code}_noise.txt")["onoise_spectrum"][0]
            gain = abs(read_wrdata(point.folder / f"{kind}_nf_code{code}_gain.txt")["v(out)"][0])
            figures[kind].append(float(measure.noise_figure_db(onoise, gain)))
    errors = [model_nf - nf for nf, model_nf in zip(figures["transistors"], figures["model"])]
    worst = int(np.argmax(np.abs(errors)))
    for code in CODES:
        print(f"nf_code{code}_db = {figures['transistors'][code]:.4f}")
        print(f"nf_code{code}_model_db = {figures['model'][code]:.4f}")
    print(f"nf_error_db = {abs(errors[worst]):.4f}")
    print(f"nf_error_worst_code = {worst}")


# Supply

def ramp_figures(point, kind, model=None, blank=False):
    """Supply current after a ramp from zero, read as the power bench reads it; with blank, RXEN stays low."""
    board = BLANK_THROUGHOUT if blank else ""
    tag = f"{kind}{'_blank' if blank else ''}_ramp"
    body = sim.testbench(POWER_CODE, stimulus="VEMF emf 0 dc 0", model=model, supply=RAMP, board=board)
    control = ["save v(vdd) i(vdd)", f"tran 5n {RAMP_STOP_US:g}u", f"wrdata {tag}.txt v(vdd) i(vdd)"]
    sim.progress(f"{kind}: supply ramp and {RAMP_STOP_US:g} us of start-up at code {POWER_CODE}"
                 f"{' in blank' if blank else ''}")
    sim.run(point, tag, sim.deck(point, f"{kind} start-up", body, "\n".join(control), osdi=model is not None))
    record = read_wrdata(point.folder / f"{tag}.txt")
    time, current, supply = record["time"], -record["i(vdd)"], record["v(vdd)"]
    readings = {}
    for name, (start, stop) in WINDOWS_US.items():
        readings[name] = measure.window_average(time, current, start * 1e-6, stop * 1e-6)
    power = measure.window_average(time, current * supply, WINDOWS_US["c"][0] * 1e-6, WINDOWS_US["c"][1] * 1e-6)
    return {"supply_mw": 1e3 * power, "idd_ma": 1e3 * readings["c"],
            "settle_change_pct": 100 * abs(readings["c"] - readings["b"]) / readings["c"],
            "startup_error_pct": 100 * abs(readings["start"] - readings["c"]) / readings["c"]}


def supply_sweep(point, kind, model=None, board=""):
    """Supply current against a DC sweep of the supply from zero, at the power bench's code."""
    steps = int(round(SUPPLY_TOP_V / SUPPLY_STEP_V))
    body = sim.testbench(POWER_CODE, stimulus="VEMF emf 0 dc 0", model=model, board=board)
    tag = f"{kind}_supply{'_noref' if board else ''}"
    control = [f"dc VDD 0 {steps * SUPPLY_STEP_V:.4f} {SUPPLY_STEP_V}", f"wrdata {tag}.txt i(vdd)"]
    sim.run(point, tag, sim.deck(point, f"{kind} supply sweep", body, "\n".join(control), osdi=model is not None))
    record = dc_sweep(point.folder / f"{tag}.txt", ["v-sweep", "i(vdd)"])
    return record["v-sweep"], -record["i(vdd)"]


def supply(point, model):
    for kind, parameters in (("transistors", None), ("model", model)):
        figures = ramp_figures(point, kind, parameters)
        suffix = "" if parameters else "_transistors"
        for name, value in figures.items():
            print(f"{name}{suffix} = {value:.4f}")
        blank = ramp_figures(point, kind, parameters, blank=True)
        print(f"blank_supply_mw{suffix} = {blank['supply_mw']:.4f}")

    # supply sweeps with the reference and without it
    sim.progress("supply sweeps from 0 to 1.98 V, with and without the reference")
    volts, transistors = supply_sweep(point, "transistors")
    model_volts, model_current = supply_sweep(point, "model", model)
    if volts.shape != model_volts.shape or np.max(np.abs(volts - model_volts)) > 1e-6:
        raise sim.SimulationError("the two supply sweeps do not share their points")
    typical = float(np.interp(point.vdd, volts, transistors))
    difference = np.abs(model_current - transistors)
    worst = int(np.argmax(difference))
    print(f"supply_sweep_typical_ma = {1e3 * typical:.4f}")
    print(f"supply_sweep_error_pct = {100 * difference[worst] / typical:.4f}")
    print(f"supply_sweep_worst_v = {volts[worst]:.3f}")
    print(f"supply_zero_ua = {1e6 * abs(model_current[0]):.4f}")
    _, transistors_off = supply_sweep(point, "transistors", board="iref=0")
    _, model_off = supply_sweep(point, "model", model, board="iref=0")
    print(f"supply_noref_transistors_ma = {1e3 * float(np.interp(point.vdd, volts, transistors_off)):.4f}")
    print(f"supply_noref_ma = {1e3 * float(np.interp(point.vdd, volts, model_off)):.4f}")


# Code for a target

def target_code(point, target_mhz):
    """The code that the trim procedure picks for the target from the tester's sweep."""
    return tester.picked_codes(point, [target_mhz])[target_mhz].code


# Two tones

def intercept(point, model):
    code = target_code(point, IIP3_TARGET_MHZ)
    transistors = twotone.run(point, code, prefix="transistors_level")
    found = twotone.run(point, code, model=model, prefix="model_level")
    print(f"code = {code}")
    print(f"iip3_dbm = {transistors.low.iip3_dbm:.3f}")
    print(f"model_iip3_dbm = {found.low.iip3_dbm:.3f}")
    print(f"model_iip3_high_dbm = {found.high.iip3_dbm:.3f}")
    print(f"model_im3_slope = {found.slope:.3f}")
    print(f"iip3_error_db = {abs(found.low.iip3_dbm - transistors.low.iip3_dbm):.3f}")


# Recovery from blank

RECOVERY_TARGET_MHZ = 315


def recovered(point, model):
    """Recovery time after blank with a burst, on the transistors and on the model, at the 315 MHz code."""
    code = target_code(point, RECOVERY_TARGET_MHZ)
    freq = RECOVERY_TARGET_MHZ * 1e6
    run = recovery.stimulus(freq)
    decks = {}
    for kind, parameters in (("transistors", None), ("model", model)):
        body = sim.testbench(code, stimulus=run.source, board=run.board, model=parameters)
        control = ["save v(out) v(rxen)", f"tran {run.step:.4e} {run.stop:.4e} {run.burst_end:.4e} {run.step:.4e}",
                   f"wrdata {kind}_recovery.txt v(out) v(rxen)"]
        decks[kind] = sim.deck(point, f"recovery from blank, {kind}", body, "\n".join(control),
                               osdi=parameters is not None)
    sim.progress(f"recovery from blank at code {code} on the transistors and the model, "
                 f"{1e6 * run.stop:.2f} us each")
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        jobs = [pool.submit(sim.run, point, f"{kind}_recovery", text) for kind, text in decks.items()]
        for job in jobs:
            job.result()

    times = {}
    for kind in decks:
        record = read_wrdata(point.folder / f"{kind}_recovery.txt")
        try:
            times[kind], settled = recovery.recovery_time(record["time"], record["v(out)"], record["v(rxen)"],
                                                          point.vdd, freq)
        except recovery.RecoveryError as error:
            raise sim.SimulationError(f"{kind}: {error}") from None
        prefix = "" if kind == "transistors" else "model_"
        print(f"{prefix}recovery_us = {1e6 * times[kind]:.4f}")
        print(f"{prefix}settled_gain_db = {20 * np.log10(settled / measure.emf_peak_for_dbm(recovery.TONE_DBM)):.3f}")
    print(f"code = {code}")
    print(f"recovery_error_us = {1e6 * abs(times['model'] - times['transistors']):.4f}")


# Records of the model outside CI

LINEARITY_CODES = (0, 5, 15)
LINEARITY_JOBS = 4
TONE_GRID_MHZ = 0.5
SINGLE_SETTLE_US = 2.0
SINGLE_RECORD_US = 1.0
SAMPLES_PER_CYCLE = 64


def single_tone_gains(point, kind, model, code, freq_mhz, levels):
    """Gain (dB) of one tone at each level, each level a deck of its own, run a few at once."""
    freq = freq_mhz * 1e6
    step = 1.0 / (SAMPLES_PER_CYCLE * freq)
    start = SINGLE_SETTLE_US * 1e-6
    stop = start + SINGLE_RECORD_US * 1e-6

    def one(level):
        name = f"{kind}_code{code}_tone_{level:+.2f}dbm".replace("+", "p").replace("-", "m").replace(".", "_")
        stimulus = f"VEMF emf 0 dc 0 sin(0 {measure.emf_peak_for_dbm(level):.6e} {freq:.6e})"
        body = sim.testbench(code, stimulus=stimulus, model=model)
        control = ["save v(emf) v(out)", f"tran {step:.4e} {stop:.4e} {2 * start - stop - 2 * step:.4e} {step:.4e}",
                   f"wrdata {name}.txt v(emf) v(out)"]
        sim.run(point, name, sim.deck(point, f"one tone at {freq_mhz:g} MHz, {level:g} dBm, {kind}", body,
                                      "\n".join(control), osdi=model is not None))
        record = read_wrdata(point.folder / f"{name}.txt")
        return linearity.single_tone_gain(record["time"], record["v(emf)"], record["v(out)"], freq,
                                          start, stop, f"{kind}, code {code}, {level:g} dBm")

    sim.progress(f"{kind}, code {code}: one tone at {freq_mhz:g} MHz, {len(levels)} levels")
    with ThreadPoolExecutor(max_workers=LINEARITY_JOBS) as pool:
        return list(pool.map(one, levels))


def compression(point, model):
    """1 dB point and IIP3 of the model and the transistors side by side at a few codes, each at its own peak."""
    sweep = sim.ac_line(*SWEEP_MHZ)
    control = []
    for code in LINEARITY_CODES:
        control += [f"alterparam code={code}", "reset", sweep, f"wrdata peak_code{code}.txt v(out)", "destroy all"]
    body = ".param code=0\n" + sim.testbench("{code}")
    sim.run(point, "peaks", sim.deck(point, "gain peaks of the transistors", body, "\n".join(control)))
    for code in LINEARITY_CODES:
        record = read_wrdata(point.folder / f"peak_code{code}.txt")
        peak, gain = measure.gain_peak(record["frequency"] / 1e6, 20 * np.log10(np.abs(record["v(out)"])))
        centre = TONE_GRID_MHZ * round(peak / TONE_GRID_MHZ)
        print(f"code{code}_peak_mhz = {peak:.3f}")
        print(f"code{code}_tones_mhz = {centre:.1f}")
        for kind, parameters in (("transistors", None), ("model", model)):
            gains = lambda levels: single_tone_gains(point, kind, parameters, code, centre, levels)
            point_dbm, reference = linearity.compression_search(gains)
            print(f"{kind}_code{code}_gain_db = {reference:.4f}")
            print(f"{kind}_code{code}_p1db_dbm = {point_dbm:.3f}")
            found = twotone.run(point, code, model=parameters, prefix=f"{kind}_code{code}_two_tone",
                                centre_mhz=centre)
            tones = found.low.tones
            print(f"{kind}_code{code}_iip3_dbm = {found.low.iip3_dbm:.3f}")
            print(f"{kind}_code{code}_im3_dbc = "
                  f"{20 * np.log10(max(tones.im3_lower, tones.im3_upper) / min(tones.tone1, tones.tone2)):.2f}")
            print(f"{kind}_code{code}_im3_slope = {found.slope:.3f}")


def checks(point, model):
    """The package row's bench and the power bench's start-up on the model, written as a record."""
    from stability import PACKAGE, PACKAGE_PINS, sparameter_runs, worst_of

    dut = f"{PACKAGE}\n{sim.model_instance(model, PACKAGE_PINS)}"
    sim.progress("model: S-parameters of 16 codes behind the bond wires")
    _, package = worst_of(sparameter_runs(point, dut, osdi=True, name="package"))
    ramps = {kind: ramp_figures(point, kind, parameters) for kind, parameters in (("transistors", None),
                                                                                   ("model", model))}
    figures = {"package_k_min": package.k_min, "package_k_min_code": package.k_min_code,
               "package_k_min_freq_mhz": package.k_min_freq / 1e6, "package_delta_max": package.delta_max}
    for kind, values in ramps.items():
        figures.update({f"{name}_{kind}": value for name, value in values.items()})
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    (point.folder / "model_checks.txt").write_text("".join(f"{name} = {value:.4f}\n" for name, value in figures.items()))


def main():
    modes = {"compare": compare, "supply": supply, "iip3": intercept, "recovery": recovered, "checks": checks,
             "linearity": compression}
    mode = sys.argv[1] if len(sys.argv) > 1 else "compare"
    if mode not in modes or len(sys.argv) > 2:
        raise SystemExit(f"usage: model.py [{'|'.join(modes)}]")
    point = sim.Point.from_environment()
    model = characterise_all(point)
    modes[mode](point, model)


if __name__ == "__main__":
    main()
