# Verilog-A model tests

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from syltune.spicedata import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "syltune_lna.va"
PORTS = {"r": "RFIN", "g": "GATE", "s": "SRC", "o": "OUT", "c": "VCAS2"}
DRIVEN = ("r", "s", "o", "i")
CODE = 10
FREQ = 315e6
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# the model's high pass and bias-node leak, as its source sets them
TAU = float(re.search(r"parameter real tau = (\S+)", SOURCE.read_text()).group(1))
LEAK = float(re.search(r"parameter real gleak = (\S+)", SOURCE.read_text()).group(1))


def parameter_names():
    return re.findall(r'\(\*type="instance"\*\) parameter real (\w+)', SOURCE.read_text())


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed")
    folder = tmp_path_factory.mktemp("model")
    target = folder / "syltune_lna.osdi"
    print("compiling the model")
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        pytest.fail(f"openvaf failed:\n{done.stdout}\n{done.stderr}")
    return target


def random_parameters(seed=7):
    """Distinct values for every admittance term, with the drain current and the diode switched off."""
    generator = np.random.default_rng(seed)
    params = {}
    for name in parameter_names():
        if re.fullmatch(r"g_[rgsoc]{2}", name):
            params[name] = (2e-3 if name[2] == name[3] else 2e-5) * generator.uniform(0.5, 1.5)
        elif re.fullmatch(r"c_[rgsoc]{2}", name):
            params[name] = (1e-12 if name[2] == name[3] else 1e-13) * generator.uniform(0.5, 1.5)
        elif re.fullmatch(r"(gs|gv|sv|d|dv|dd)_(g0|gbit\d)|b(gs|gv|sv)_g(rx|bl)", name):
            params[name] = 1e-5 * generator.uniform(0.5, 1.5)
        elif re.fullmatch(r"(gs|gv|sv|d|dv|dd)_(c0|cbit\d)|b(gs|gv|sv)_c(rx|bl)", name) or name.startswith("cw_"):
            params[name] = 1e-13 * generator.uniform(0.5, 1.5)
    params.update(vth=10.0, viref0=0.7, vcas0=1.2, g_iref=1e-3, c_iref=2e-12, g_feed=2e-5,
                  c_feed=1e-15, g_gbias=1e-6, c_gbias=3e-15, g_vcas=1e-4, c_vcas=5e-15, g_rv=3e-5, g_rd=1e-5,
                  g_cv=2e-6, c_cv=3e-12, c_pass=2e-14, c_vcas2=3e-14, g_pass_rx=4e-3, g_pass_bl=1e-7,
                  g_pull_rx=1e-7, g_pull_bl=1e-3)
    return params


def expected_admittance(params, receive=True):
    """Nodal admittance at RFIN, SRC, OUT and IREF from the model's equations, GATE, VCAS2 and VCAS eliminated.

    Every fitted conductance acts through the model's high pass; the output's own (RL),
    the feed, the cascode divider, M2's gate switches and the leaks act at every frequency.
    The blank unit and M2's gate switches take their receive or blank values.
    """
    omega = 2j * np.pi * FREQ
    high = omega * TAU / (1 + omega * TAU)
    nodes = ["r", "g", "s", "o", "c", "v", "i"]
    index = {node: position for position, node in enumerate(nodes)}
    matrix = np.zeros((7, 7), dtype=complex)
    for row in PORTS:
        for column in PORTS:
            through = 1.0 if row == column == "o" else high
            matrix[index[row], index[column]] += through * params[f"g_{row}{column}"] + omega * params[f"c_{row}{column}"]

    def branch(a, b, admittance):
        matrix[index[a], index[a]] += admittance
        if b is not None:
            matrix[index[b], index[b]] += admittance
            matrix[index[a], index[b]] -= admittance
            matrix[index[b], index[a]] -= admittance

    bits = [(CODE >> bit) & 1 for bit in range(4)]
    for prefix, a, b in (("gs", "g", "s"), ("gv", "g", None), ("sv", "s", None), ("d", "o", None),
                         ("dv", "o", None)):
        conductance = params[f"{prefix}_g0"] + sum(on * params[f"{prefix}_gbit{bit}"] for bit, on in enumerate(bits))
        capacitance = params[f"{prefix}_c0"] + sum(on * params[f"{prefix}_cbit{bit}"] for bit, on in enumerate(bits))
        branch(a, b, high * conductance + omega * capacitance)
    mode = "rx" if receive else "bl"
    for prefix, a, b in (("bgs", "g", "s"), ("bgv", "g", None), ("bsv", "s", None)):
        branch(a, b, high * params[f"{prefix}_g{mode}"] + omega * params[f"{prefix}_c{mode}"])
    branch("i", None, high * params["g_iref"] + omega * params["c_iref"] + LEAK)
    branch("i", "g", params["g_feed"] + omega * params["c_feed"])
    branch("g", None, high * params["g_gbias"] + omega * params["c_gbias"] + LEAK)
    branch("v", None, high * (params["g_vcas"] + params["g_cv"]) + params["g_rv"] + params["g_rd"] + LEAK
           + omega * (params["c_vcas"] + params["c_cv"] + params["c_pass"]))
    branch("v", "c", params[f"g_pass_{mode}"])
    branch("c", None, params[f"g_pull_{mode}"] + LEAK + omega * params["c_vcas2"])
    for node, name in (("r", "cw_rfin"), ("g", "cw_gate"), ("s", "cw_src"), ("o", "cw_out"), ("v", "cw_vcas"),
                       ("c", "cw_vcas2")):
        branch(node, None, omega * params[name])

    keep = [index[node] for node in DRIVEN]
    drop = [index["g"], index["c"], index["v"]]
    return (matrix[np.ix_(keep, keep)]
            - matrix[np.ix_(keep, drop)] @ np.linalg.solve(matrix[np.ix_(drop, drop)], matrix[np.ix_(drop, keep)]))


def simulated_admittance(osdi, params, folder, receive=True):
    values = "\n".join(f"+ {name}={value:.10e}" for name, value in params.items())
    bits = [(CODE >> bit) & 1 for bit in range(4)]
    control = []
    for port in DRIVEN:
        control += [f"alter v{port} acmag=1", f"ac lin 1 {FREQ} {FREQ}",
                    f"wrdata drive_{port}.txt " + " ".join(f"i(v{other})" for other in DRIVEN), f"alter v{port} acmag=0"]
    deck = f"""* model admittance
.param vdd=1.8
vdd vdd 0 1.8
vr rfin 0 dc 0 ac 0
vs src 0 dc 0 ac 0
vo out 0 dc 1.8 ac 0
vi iref 0 dc 0.7 ac 0
vc3 code3 0 {1.8 * bits[3]}
vc2 code2 0 {1.8 * bits[2]}
vc1 code1 0 {1.8 * bits[1]}
vc0 code0 0 {1.8 * bits[0]}
vrx rxen 0 {1.8 if receive else 0.0}
.model syltune_model syltune_lna_model
ndut rfin src out iref code3 code2 code1 code0 rxen vdd 0 0 syltune_model
{values}
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
{chr(10).join(control)}
.endc
.end
"""
    (folder / "model.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=120)
    if done.returncode != 0 or re.search(r"(?im)^error", done.stdout + done.stderr):
        pytest.fail(f"ngspice failed on the model:\n{done.stdout}\n{done.stderr}")
    result = np.zeros((4, 4), dtype=complex)
    for column, port in enumerate(DRIVEN):
        record = read_wrdata(folder / f"drive_{port}.txt")
        for row, other in enumerate(DRIVEN):
            result[row, column] = -record[f"i(v{other})"][0]
    return result


def test_every_term_acts_as_written(osdi, tmp_path):
    params = random_parameters()
    expected = expected_admittance(params)
    simulated = simulated_admittance(osdi, params, tmp_path)
    error = np.max(np.abs(simulated - expected)) / np.max(np.abs(expected))
    print(f"largest difference from the equations: {error:.2e} of the largest entry")
    assert error < 1e-6


def test_blank_takes_the_blank_values(osdi, tmp_path):
    params = random_parameters()
    expected = expected_admittance(params, receive=False)
    simulated = simulated_admittance(osdi, params, tmp_path, receive=False)
    error = np.max(np.abs(simulated - expected)) / np.max(np.abs(expected))
    print(f"in blank, largest difference from the equations: {error:.2e} of the largest entry")
    assert error < 1e-6

    # the receive values must not stand in for the blank unit's own
    received = expected_admittance(params, receive=True)
    assert np.max(np.abs(simulated - received)) / np.max(np.abs(expected)) > 1e-3


def test_equations_see_a_changed_term(osdi, tmp_path):
    # The comparison must notice one bank step halved
    params = random_parameters()
    expected = expected_admittance(params)
    params["d_cbit3"] *= 0.5
    simulated = simulated_admittance(osdi, params, tmp_path)
    assert np.max(np.abs(simulated - expected)) / np.max(np.abs(expected)) > 1e-3


# The second case puts M2's gate near its cut at a low supply, where the drain moves the cut.
@pytest.mark.parametrize("supply, drain, gate", [(1.8, 1.5, 0.7), (0.8, 0.7, 0.8)])
def test_drain_current_matches_characterisation(osdi, tmp_path, supply, drain, gate):
    from syltune import characterise

    # a law with every large-signal term on, away from its bias on every input
    law = {"beta": 0.35, "vth": 0.72, "nvt": 0.045, "theta": 0.6, "imax": 0.022, "kmax": 1.9,
           "vknee": 0.15, "sharp": 1.5, "vds0": 1.8, "vgs0": 0.68, "vcs0": 1.2, "lam": 0.6, "vt2": 0.65,
           "dibl": 0.05, "cut_gate": 0.12, "eta": 0.18, "id0": 3e-3, "xw": 0.1, "yw": 0.6, "q20": -3e-3, "q11": 1.2e-3, "q02": -1.5e-5,
           "q30": 9e-3, "q21": -9e-3, "q12": 6e-5, "q03": 1e-5}
    params = dict(random_parameters(), **law)
    params.update(g_rv=1e-4, g_rd=0.0, g_pull_rx=0.0)
    deck_params = "\n".join(f"+ {name}={value:.10e}" for name, value in params.items())
    deck = f"""* model drain current
vdd vdd 0 {supply}
vr rfin 0 0
vs src 0 0.05
vo out 0 {drain}
vi iref 0 {gate}
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
vrx rxen 0 {supply}
.model syltune_model syltune_lna_model gleak=0
ndut rfin src out iref code3 code2 code1 code0 rxen vdd 0 0 syltune_model
{deck_params}
.control
pre_osdi {osdi}
op
print i(vo)
.endc
.end
"""
    (tmp_path / "drain.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "drain.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    found = re.findall(r"(?m)^i\(vo\) = (\S+)", done.stdout)
    if len(found) != 1:
        pytest.fail(f"no drain current printed:\n{done.stdout}\n{done.stderr}")

    # The gate sits at IREF through the feed and M2's gate at VDD through the
    # divider's upper half and the pass, every small-signal term but RL's is
    # blocked at DC, and the mirror is off with vth at 10 V. RL carries the
    # drain's drop below VDD.
    expected = float(characterise.drain_current(law, gate - 0.05, drain - 0.05, supply - 0.05, 0.05))
    expected += params["g_oo"] * (drain - supply)
    print(f"drain current {-float(found[0]) * 1e3:.4f} mA, equations {expected * 1e3:.4f} mA")
    assert -float(found[0]) == pytest.approx(expected, rel=1e-4)
