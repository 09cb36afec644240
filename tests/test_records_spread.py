# Spread record tests

import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import records_spread as spread  # noqa: E402
from syltune import characterise, records  # noqa: E402

CASES = Path(__file__).parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous"


@pytest.fixture(scope="module")
def typical():
    return records.read_parameters(CASES / "model_parameters_typical.txt", records.instance_parameters())


# Spread

def zero_draw():
    return dict.fromkeys(spread.VARIATIONS, 0.0)


@pytest.fixture(scope="module")
def sizes():
    return spread.Sizes.from_netlists()


def drain_current(params):
    return float(characterise.drain_current(params, params["viref0"], params["vds0"]))


def test_zero_draw_changes_nothing(typical, sizes):
    out = spread.perturb(typical, zero_draw(), sizes)
    assert out.keys() == typical.keys()
    for name, value in typical.items():
        assert out[name] == pytest.approx(value, rel=1e-9, abs=1e-12), name


def test_mim_draw_scales_every_mim_branch(typical, sizes):
    draw = dict(zero_draw(), mim=1.0)
    out = spread.perturb(typical, draw, sizes)
    for name in ("gs_c0", "gs_cbit3", "d_c0", "d_cbit0"):
        assert out[name] / typical[name] == pytest.approx(1 + spread.MIM_PROCESS, rel=1e-12)
    assert out["gv_c0"] == typical["gv_c0"] and out["c_gg"] == typical["c_gg"]


def test_unit_mismatch_falls_with_the_bit_size(typical, sizes):
    out = spread.perturb(typical, dict(zero_draw(), gs_cbit0=1.0, gs_cbit3=1.0), sizes)
    lsb = out["gs_cbit0"] / typical["gs_cbit0"] - 1
    msb = out["gs_cbit3"] / typical["gs_cbit3"] - 1
    print(f"one-sigma LSB {100 * lsb:.4f}%, MSB {100 * msb:.4f}%")
    assert lsb == pytest.approx(4.7e-3 / (8.07 + 0.15), rel=1e-9)
    assert msb == pytest.approx(lsb / math.sqrt(8), rel=1e-9)


def test_mirror_holds_the_current_through_process(typical, sizes):
    base = drain_current(typical)
    longer = spread.perturb(typical, dict(zero_draw(), polycd=1.0), sizes)
    assert longer["beta"] < typical["beta"]
    assert drain_current(longer) == pytest.approx(base, rel=1e-6)
    assert longer["viref0"] > typical["viref0"]


@pytest.mark.parametrize("device, sign", [("vth_m1", -1), ("vth_m3", +1)])
def test_threshold_mismatch_moves_the_current(typical, sizes, device, sign):
    base = drain_current(typical)
    out = spread.perturb(typical, dict(zero_draw(), **{device: 1.0}), sizes)
    change = drain_current(out) / base - 1
    print(f"+1 sigma on {device}: drain current {100 * change:+.2f}%")
    assert np.sign(change) == sign
    assert 0.005 < abs(change) < 0.1


def test_draws_are_fixed_by_the_seed():
    first, again, other = spread.draws(3, 11), spread.draws(3, 11), spread.draws(3, 12)
    assert first == again and first != other
    assert list(first[0]) == list(spread.VARIATIONS)


@pytest.mark.parametrize("name, pattern, value", [
    ("models_global.spice", r"sw_mm_cmim\s*=\s*(\S+)", spread.MIM_MISMATCH),
    ("models_global.spice", r"sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*(\S+)", spread.VTH_MISMATCH),
    ("models_global.spice", r"vary sw_vth0_sky130_fd_pr__nfet_01v8_mc\s+dist=gauss\s+std=([\d.]+)", spread.VTH_PROCESS),
    ("models_global.spice", r"vary sw_cap_mim_ca\s+dist=gauss\s+std=([\d.]+)", 100 * spread.MIM_PROCESS),
    ("parameters_cap_nom.spice", r"sw_cap_mim_dw = \{([\d.]+e-\d+)", 1e-6 * spread.MIM_GROWTH_UM),
    ("parameters_fet_tt.spice", r"sw_polycd = .*AGAUSS\(0,([\d.e+-]+),1\)", spread.POLY_CD_PROCESS),
    ("parameters_fet_tt.spice", r"sw_nsd_pw_cj = .*GAUSS\(0,([\d.e+-]+),1\)", spread.JUNCTION_PROCESS),
    ("models_fet.spice", r"lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5E-6[\s\S]*?lint = \{([\d.E+-]+)-sw_polycd\}",
     spread.LINT),
])
def test_sigmas_are_the_kits(name, pattern, value):
    path = KIT / name
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    text = path.read_text()

    # Search the bins of nfet_01v8 itself, which follow its subcircuit
    if name == "models_fet.spice":
        text = text[text.index(".subckt  sky130_fd_pr__nfet_01v8  d g s b"):]
    found = re.search(pattern, text)
    assert found, f"{pattern} not found in {path}"
    assert float(found.group(1)) == pytest.approx(value, rel=1e-6)


def test_threshold_weight_is_the_kits():
    text = (KIT / "models_fet.spice").read_text()
    subcircuit = text[text.index(".subckt  sky130_fd_pr__nfet_01v8  d g s b"):]
    assert "delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}" in subcircuit[:2000]
    assert spread.vth_weight(300, 0.15) == pytest.approx(1.3705, abs=1e-4)


# Device sizes

def test_instance_size_counts_the_copies():
    path = CASES / "instance_sizes.spice"
    assert spread.instance_size(path, "XM1") == (300.0, 0.15)
    assert spread.instance_size(path, "XM4") == (5.0, 0.15)
    with pytest.raises(spread.RecordError, match="no w and l on XRF"):
        spread.instance_size(path, "XRF")
    with pytest.raises(spread.RecordError, match="no w and l on XM9"):
        spread.instance_size(path, "XM9")
