# Device voltage bench tests

import importlib.util
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from syltune import sim, trim
from syltune.measure import MeasurementError
from syltune.spicedata import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "device_voltages.py"
TOP = ROOT / "spice" / "syltune_lna.spice"
SCHEMATICS = [ROOT / "spice" / f"syltune_{cell}.spice" for cell in ("core", "gsbank", "dbank", "bias", "blank")]


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("device_voltages", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sine(offset, amplitude, freq=300e6, cycles=40, points=64):
    time = np.arange(cycles * points + 1) / (points * freq)
    return time, offset + amplitude * np.sin(2 * np.pi * freq * time)


# Largest voltage of a record

def test_largest_of_offset_sine(bench):
    time, value = sine(0.5, 1.2)
    peak = bench.largest(time, value, time[0], time[-1])
    print(f"largest of 0.5 V + 1.2 V sine: {peak:.5f} V")
    assert peak == pytest.approx(1.7, abs=1e-3)


def test_largest_takes_the_negative_side(bench):
    time, value = sine(-0.3, 1.0)
    peak = bench.largest(time, value, time[0], time[-1])
    print(f"largest of -0.3 V + 1 V sine: {peak:.5f} V")
    assert peak == pytest.approx(1.3, abs=1e-3)


def test_largest_keeps_to_its_window(bench):
    time, value = sine(0.0, 1.0)
    value[:100] = 5.0
    value[-100:] = -7.0
    peak = bench.largest(time, value, time[200], time[-200])
    print(f"largest inside the window, spikes outside: {peak:.5f} V")
    assert peak == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("fault, message", [
    ("nan", "non-finite"),
    ("backwards", "runs backwards"),
    ("outside", "outside the record"),
    ("few", "points, at least"),
    ("lengths", "are not one record"),
    ("text", "not numeric"),
    ("empty_window", "is empty"),
])
def test_largest_refuses_a_garbled_record(bench, fault, message):
    time, value = sine(0.0, 1.0)
    start, stop = time[10], time[-10]
    if fault == "nan":
        value[50] = np.nan
    elif fault == "backwards":
        time[60], time[61] = time[61], time[60]
    elif fault == "outside":
        stop = time[-1] * 1.5
    elif fault == "few":
        start, stop = time[10], time[12]
    elif fault == "lengths":
        value = value[:-1]
    elif fault == "text":
        value = ["1.0"] * (len(time) - 1) + ["one"]
    elif fault == "empty_window":
        start, stop = stop, start
    with pytest.raises(MeasurementError, match=message):
        bench.largest(time, value, start, stop)


# Settling check

def test_drift_of_a_rising_figure(bench):
    assert bench.drift_mv_per_us(2.000, 2.004, 0.2) == pytest.approx(20.0, rel=1e-9)


def test_drift_of_a_falling_figure(bench):
    assert bench.drift_mv_per_us(2.004, 2.000, 0.2) == pytest.approx(20.0, rel=1e-9)
    assert bench.drift_mv_per_us(1.5, 1.5, 0.2) == 0.0


@pytest.mark.parametrize("earlier, later, apart", [
    (math.nan, 2.0, 0.2),
    (2.0, math.inf, 0.2),
    (2.0, 2.1, 0.0),
    (2.0, 2.1, -0.2),
])
def test_drift_refuses_a_garbled_input(bench, earlier, later, apart):
    with pytest.raises(MeasurementError):
        bench.drift_mv_per_us(earlier, later, apart)


# Terminal voltages

def test_terminal_voltages_of_an_off_switch(bench):
    device = bench.Device("dbank", "bit 3", "xdut.xdbank.n3", "xdut.xdbank.g3", "0", "0", 32, "xdut.xdbank.x12")
    record = {"v(xdut.xdbank.n3)": np.array([1.98, 2.5, -0.2]), "v(xdut.xdbank.g3)": np.array([0.0, 0.1, -0.1])}
    voltages = bench.terminal_voltages(record, device)
    assert np.allclose(voltages["vgd"], [-1.98, -2.4, 0.1])
    assert np.allclose(voltages["vgs"], [0.0, 0.1, -0.1])
    assert np.allclose(voltages["vds"], [1.98, 2.5, -0.2])
    assert np.allclose(voltages["vbs"], [0.0, 0.0, 0.0])
    assert np.allclose(voltages["vbd"], [-1.98, -2.5, 0.2])


def test_terminal_voltages_of_a_dummy_on_ground(bench):
    device = bench.Device("dummy", "dbank vssd", "0", "0", "0", "0", 120, "xdut.xdbank.x0")
    voltages = bench.terminal_voltages({"time": np.array([0.0, 1e-9, 2e-9]), "v(out)": np.ones(3)}, device)
    for kind in ("vgd", "vgs", "vds", "vbs", "vbd"):
        assert voltages[kind].shape == (3,)
        assert not np.any(voltages[kind])


def test_terminal_voltages_need_every_net(bench):
    device = bench.Device("m2", "M2", "out", "xdut.vcas2", "xdut.xcore.d1", "0", 30, "xdut.xcore.x3")
    with pytest.raises(MeasurementError, match="no v\\(xdut.xcore.d1\\)"):
        bench.terminal_voltages({"v(out)": np.ones(3), "v(xdut.vcas2)": np.ones(3)}, device)


def test_junctions_of_an_nfet_face_the_bulk(bench):
    device = bench.Device("blank", "pull-down", "xdut.vcas2", "xdut.xblank.rxb", "0", "0", 1, "xdut.xblank.x6")
    record = {"v(xdut.vcas2)": np.array([1.41, -0.12, 0.0]), "v(xdut.xblank.rxb)": np.array([0.0, 1.8, 1.8])}
    voltages = bench.terminal_voltages(record, device)
    assert np.allclose(voltages["source_junction"], [0.0, 0.0, 0.0])
    assert np.allclose(voltages["drain_junction"], [-1.41, 0.12, 0.0])


def test_junctions_of_a_pfet_face_the_well(bench):
    # the pass device: VCAS2 as drain, VCAS as source, its well on VDD
    device = bench.Device("blank", "pass", "xdut.vcas2", "xdut.xblank.rxb", "xdut.vcas", "vdd", 4, "xdut.xblank.x4", "p")
    record = {"v(xdut.vcas2)": np.array([1.41, 0.0, 1.9]), "v(xdut.xblank.rxb)": np.array([0.0, 1.8, 1.8]),
              "v(xdut.vcas)": np.array([1.41, 1.41, 1.62]), "v(vdd)": np.array([1.8, 1.8, 1.8])}
    voltages = bench.terminal_voltages(record, device)
    print({kind: np.round(value, 3) for kind, value in voltages.items()})
    assert np.allclose(voltages["source_junction"], [-0.39, -0.39, -0.18])
    assert np.allclose(voltages["drain_junction"], [-0.39, -1.8, 0.1])
    assert np.allclose(voltages["vgs"], [-1.41, 0.39, 0.18])
    forward = bench.forward_bias(*(float(np.max(voltages[junction])) for junction in bench.JUNCTIONS))
    assert forward == pytest.approx(0.1)


def test_terminal_voltages_refuse_an_unknown_polarity(bench):
    device = bench.Device("blank", "pass", "xdut.vcas2", "xdut.xblank.rxb", "xdut.vcas", "vdd", 4, "x4", "q")
    with pytest.raises(MeasurementError, match="neither n nor p"):
        bench.terminal_voltages({"v(xdut.vcas2)": np.ones(3)}, device)


def test_terminal_voltages_need_the_bulk_net(bench, cases):
    device = bench.Device("dbank", "bit 1", "xdut.xdbank.n1", "xdut.xdbank.g1", "0", "xdut.xdbank.pwell", 12, "x14")
    record = read_wrdata(cases / "device_record_off_switch.txt")
    with pytest.raises(MeasurementError, match="no v\\(xdut.xdbank.pwell\\)"):
        bench.terminal_voltages(record, device)


# Worst of a group

def figures_of(bench, values):
    devices = [bench.Device("dbank", f"bit {bit}", f"n{bit}", f"g{bit}", "0", "0", 4, f"x{bit}")
               for bit in range(len(values))]
    return {device: {"vgd": value, "vgs": 0.0, "vds": 0.0} for device, value in zip(devices, values)}


@pytest.mark.parametrize("values, bit", [([2.4, 3.1], 1), ([3.1, 2.4], 0)])
def test_worst_picks_the_larger_in_either_order(bench, values, bit):
    value, device = bench.worst(figures_of(bench, values), "dbank", "vgd")
    assert value == 3.1
    assert device.label == f"bit {bit}"


def test_worst_needs_the_group(bench):
    with pytest.raises(MeasurementError, match="no gsbank device"):
        bench.worst(figures_of(bench, [2.0]), "gsbank", "vgd")


# Junction forward bias

def test_highest_keeps_the_sign(bench):
    time, value = sine(-0.5, 0.3)
    peak = bench.highest(time, value, time[0], time[-1])
    print(f"highest of -0.5 V + 0.3 V sine: {peak:.5f} V")
    assert peak == pytest.approx(-0.2, abs=1e-3)


def test_highest_refuses_a_garbled_record(bench):
    time, value = sine(0.0, 1.0)
    value[40] = np.inf
    with pytest.raises(MeasurementError, match="non-finite"):
        bench.highest(time, value, time[0], time[-1])


def test_off_switch_record_from_a_file(bench, cases):
    device = bench.Device("dbank", "bit 1", "xdut.xdbank.n1", "xdut.xdbank.g1", "0", "0", 12, "x14")
    record = read_wrdata(cases / "device_record_off_switch.txt")
    waves = bench.terminal_voltages(record, device)
    time = record["time"]
    start, stop = time[64], time[-1]
    vds = bench.largest(time, waves["vds"], start, stop)
    forward = bench.forward_bias(bench.highest(time, waves["vbs"], start, stop),
                                 bench.highest(time, waves["vbd"], start, stop))
    print(f"off switch: vds {vds:.4f} V, forward bias {forward:.4f} V")
    assert vds == pytest.approx(2.35, abs=1e-3)
    assert forward == pytest.approx(0.35, abs=1e-3)
    assert not bench.keeps(vds, forward)
    assert not bench.keeps(1.9, forward)


@pytest.mark.parametrize("vbs, vbd, expected", [(-0.4, 0.12, 0.12), (0.12, -0.4, 0.12), (-1.9, -0.01, -0.01)])
def test_forward_bias_takes_the_higher_junction(bench, vbs, vbd, expected):
    assert bench.forward_bias(vbs, vbd) == pytest.approx(expected)


@pytest.mark.parametrize("vbs, vbd", [(math.nan, 0.0), (0.0, math.inf)])
def test_forward_bias_refuses_a_garbled_figure(bench, vbs, vbd):
    with pytest.raises(MeasurementError, match="not finite"):
        bench.forward_bias(vbs, vbd)


@pytest.mark.parametrize("voltage, forward, kept", [
    (2.0, 0.3, True),
    (2.001, -0.5, False),
    (1.2, 0.301, False),
    (1.98, 0.013, True),
])
def test_keeps_holds_both_figures(bench, voltage, forward, kept):
    assert bench.keeps(voltage, forward) == kept


# Largest safe level

@pytest.mark.parametrize("rows", [
    {-60: (1.95, -0.1), -50: (1.99, 0.05), -45: (2.004, 0.1), -40: (2.19, 0.2)},
    {-40: (2.19, 0.2), -45: (2.004, 0.1), -50: (1.99, 0.05), -60: (1.95, -0.1)},
])
def test_allowed_level_in_either_order(bench, rows):
    assert bench.allowed_level(rows) == -50


@pytest.mark.parametrize("rows", [
    {-60: (1.90, 0.10), -50: (1.95, 0.35), -40: (1.97, 0.2)},
    {-40: (1.97, 0.2), -50: (1.95, 0.35), -60: (1.90, 0.10)},
])
def test_allowed_level_stops_at_a_forward_bias(bench, rows):
    assert bench.allowed_level(rows) == -60


def test_allowed_level_takes_the_rating_itself(bench):
    assert bench.allowed_level({-40: (1.90, 0.0), -30: (2.0, 0.3)}) == -30


def test_allowed_level_stops_at_the_first_excess(bench):
    assert bench.allowed_level({-60: (2.001, -0.4), -50: (1.97, -0.4)}) is None


@pytest.mark.parametrize("rows", [{}, {-40: (math.nan, 0.0)}, {-40: (1.9, math.inf)}, {-40: 1.9}, {-40: (1.9,)}])
def test_allowed_level_refuses_a_garbled_ladder(bench, rows):
    with pytest.raises(MeasurementError):
        bench.allowed_level(rows)


# Ladder and interpolation

def linear_excess(threshold):
    """Excess over the rating growing in proportion to the EMF, zero at threshold dBm."""
    return lambda level: 0.5 * (10 ** ((level - threshold) / 20) - 1)


def bent_excess(threshold, power):
    """Excess over the rating that grows as the EMF to a power, zero at threshold dBm."""
    return lambda level: 0.3 * (10 ** (power * (level - threshold) / 20) - 1)


def climb(bench, excess_of, ladder=(-60, -50, -40, -30, -20, -10)):
    """Levels that next_level runs, and their excesses, for one code."""
    excesses, order = {}, []
    while (level := bench.next_level(excesses, ladder)) is not None:
        assert level not in excesses, f"{level} dBm asked for twice"
        assert len(order) < 20, f"no end after {order}"
        order.append(level)
        excesses[level] = excess_of(level)
    return order, excesses


def rows_of(excesses):
    return {level: (2.0 + value, -0.5) for level, value in excesses.items()}


@pytest.mark.parametrize("threshold", [-59.5, -55.2, -44.5, -41.0, -38.3, -31.0, -12.0, -19.5])
@pytest.mark.parametrize("shape", ["linear", "square", "root"])
def test_next_level_resolves_to_one_decibel(bench, threshold, shape):
    excess_of = {"linear": linear_excess(threshold), "square": bent_excess(threshold, 2),
                 "root": bent_excess(threshold, 0.5)}[shape]
    order, excesses = climb(bench, excess_of)
    allowed = bench.allowed_level(rows_of(excesses))
    print(f"{shape} excess, edge at {threshold} dBm: ran {order}, allowed {allowed}")
    assert allowed == math.floor(threshold)
    assert excesses[allowed + 1] > 0
    assert len(order) <= 9


def test_next_level_interpolates_on_the_emf(bench):
    order, _ = climb(bench, linear_excess(-37.6))
    assert order == [-60, -50, -40, -30, -38, -37]


def test_next_level_stops_at_a_broken_lowest_level(bench):
    order, excesses = climb(bench, linear_excess(-70))
    assert order == [-60]
    assert bench.allowed_level(rows_of(excesses)) is None


def test_next_level_runs_the_whole_ladder_when_all_keep(bench):
    order, excesses = climb(bench, linear_excess(0))
    assert order == [-60, -50, -40, -30, -20, -10]
    assert bench.allowed_level(rows_of(excesses)) == -10


@pytest.mark.parametrize("excesses, expected", [
    ({-60: -0.2, -50: -0.1, -40: 0.1}, -44),
    ({-40: 0.1, -50: -0.1, -60: -0.2}, -44),
    ({-60: -0.2, -50: -0.001, -40: 0.5}, -49),
    ({-60: -0.2, -50: -0.5, -40: 0.001}, -41),
    ({-60: -0.2, -50: -0.1, -40: 0.1, -45: -0.01, -44: 0.01}, None),
])
def test_next_level_keeps_inside_the_bracket(bench, excesses, expected):
    assert bench.next_level(excesses) == expected


@pytest.mark.parametrize("ladder", [(), (-40, -60), (-60, -60, -50)])
def test_next_level_refuses_a_garbled_ladder(bench, ladder):
    with pytest.raises(ValueError):
        bench.next_level({}, ladder)


def test_next_level_refuses_a_garbled_excess(bench):
    with pytest.raises(MeasurementError, match="not finite"):
        bench.next_level({-60: -0.1, -50: math.nan})


# Devices of the extracted netlist

def test_devices_of_the_extraction(bench, cases):
    parts = bench.devices((cases / "device_cells.spice").read_text(), TOP.read_text())
    named = {(device.group, device.label): device for device in parts}
    print("\n".join(f"{device.group} {device.label}: {device.drain} {device.gate} {device.source} {device.bulk}"
                    for device in parts))
    assert len(parts) == 20
    assert named[("gsbank", "bit 1")] == bench.Device("gsbank", "bit 1", "xdut.xgsbank.n1", "xdut.xgsbank.g1", "src",
                                                      "0", 1, "xdut.xgsbank.x2")
    assert named[("gsbank", "bit 3")].fingers == 2
    assert named[("dbank", "bit 1")][2:6] == ("xdut.xdbank.n1", "code1", "0", "0")
    assert named[("m1", "M1")][2:7] == ("xdut.xcore.d1", "xdut.gate", "src", "0", 2)
    assert named[("m2", "M2")][2:6] == ("out", "xdut.vcas2", "xdut.xcore.d1", "0")
    assert named[("bias", "M3")][2:7] == ("xdut.xbias.md", "iref", "0", "0", 2)
    assert named[("dummy", "core src")][2:6] == ("src", "src", "src", "0")
    assert {label for group, label in named if group == "dummy"} == {"core src", "gsbank vss", "dbank vssd",
                                                                    "blank vdd"}
    assert named[("dummy", "blank vdd")].polarity == "p"

    # the blank cell, found by its labelled nets
    assert named[("blank", "switch")] == bench.Device("blank", "switch", "xdut.xblank.nb", "xdut.xblank.gb", "0",
                                                      "0", 2, "xdut.xblank.x2")
    assert named[("blank", "pass")] == bench.Device("blank", "pass", "xdut.vcas2", "xdut.xblank.rxb", "xdut.vcas",
                                                    "vdd", 2, "xdut.xblank.x4", "p")
    assert named[("blank", "inverter p")][2:6] == ("xdut.xblank.rxb", "rxen", "vdd", "vdd")
    assert named[("blank", "inverter p")].polarity == "p"
    assert named[("blank", "inverter n")][2:6] == ("xdut.xblank.rxb", "rxen", "0", "0")
    assert named[("blank", "pull-down")][2:7] == ("xdut.vcas2", "xdut.xblank.rxb", "0", "0", 1)
    assert {"rxen", "vdd", "xdut.vcas2", "xdut.xblank.nb", "xdut.xblank.gb"} <= set(bench.nets_of(parts))


def test_devices_need_the_blank_cells_pass_device(bench, cases):
    text = "\n".join(line for line in (cases / "device_cells.spice").read_text().splitlines()
                     if not line.startswith(("X4 VCAS rxb", "X5 VCAS2 rxb")))
    with pytest.raises(sim.SimulationError, match="no device on vcas2 rxb vcas \\(blank pass\\)"):
        bench.devices(text, TOP.read_text())


def test_devices_of_the_schematic(bench):
    text = "\n".join(path.read_text() for path in SCHEMATICS)
    parts = bench.devices(text, TOP.read_text())
    named = {(device.group, device.label): device for device in parts}
    print("\n".join(f"{bench.device_name(device)}: {device.drain} {device.gate} {device.source} {device.bulk}"
                    for device in parts))
    assert len(parts) == 17
    assert named[("m2", "M2")][2:7] == ("out", "xdut.vcas2", "xdut.xcore.d1", "0", 30)
    assert named[("m1", "M1")].fingers == 60
    assert named[("bias", "M3")][2:7] == ("xdut.xbias.md", "iref", "0", "0", 2)
    assert named[("blank", "switch")][2:7] == ("xdut.xblank.nb", "xdut.xblank.gb", "0", "0", 24)
    assert named[("blank", "pass")][2:7] == ("xdut.vcas2", "xdut.xblank.rxb", "xdut.vcas", "vdd", 4)
    assert [device.polarity for device in parts].count("p") == 2
    assert {group for group, _ in named} == {"gsbank", "dbank", "m1", "m2", "blank", "bias"}


def test_devices_name_a_bulk_inside_the_cell(bench, cases):
    text = (cases / "device_cells.spice").read_text().replace("X0 n0 CODE0 VSSD VSSD", "X0 n0 CODE0 VSSD PW")
    parts = bench.devices(text, TOP.read_text())
    named = {(device.group, device.label): device for device in parts}
    assert named[("dbank", "bit 0")].bulk == "xdut.xdbank.pw"
    assert "xdut.xdbank.pw" in bench.nets_of(parts)


@pytest.mark.parametrize("case, message", [
    ("device_cells_missing_bit.spice", "no device on n2 code2 vssd"),
    ("device_cells_crossed.spice", "none of the expected devices"),
    ("device_cells_no_bulk.spice", "has 3 terminals"),
    ("device_cells_two_bulks.spice", "bit 3 has fingers on bulks gate, vss"),
    ("device_cells_pfet.spice", "x2 on src gate d1 is a pfet, but m1 M1 is an nfet"),
    ("device_cells_unrated.spice", "sky130_fd_pr__nfet_g5v0d10v5, which has no rating"),
])
def test_devices_refuse_a_garbled_netlist(bench, cases, case, message):
    with pytest.raises(sim.SimulationError, match=message):
        bench.devices((cases / case).read_text(), TOP.read_text())


# Worst over a mode's tones

def mode_figures(bench, switch, cascode, forward):
    parts = [bench.Device("blank", "switch", "xdut.xblank.nb", "xdut.xblank.gb", "0", "0", 24, "x1"),
             bench.Device("m2", "M2", "out", "xdut.vcas2", "xdut.xcore.d1", "0", 30, "x2")]
    return {parts[0]: {"vgd": switch, "vgs": switch - 0.01, "vds": 0.02, "fwd": forward},
            parts[1]: {"vgd": 1.2, "vgs": 0.3, "vds": cascode, "fwd": -1.5}}


@pytest.mark.parametrize("targets", [(285, 345), (345, 285)])
def test_mode_worst_picks_the_larger_tone_in_either_order(bench, targets):
    low, high = targets
    results = {low: mode_figures(bench, 1.81, 1.84, 0.046), high: mode_figures(bench, 1.80, 2.02, 0.038)}
    voltage, forward = bench.mode_worst(results)
    print(voltage, forward)
    assert (voltage.value, voltage.target, voltage.device.label, voltage.kind) == (2.02, high, "M2", "vds")
    assert (forward.value, forward.target, forward.device.label) == (0.046, low, "switch")


def test_mode_worst_names_the_device_within_a_tone(bench):
    voltage, forward = bench.mode_worst({315: mode_figures(bench, 1.99, 1.84, 0.04)})
    assert (voltage.value, voltage.device.label, voltage.kind) == (1.99, "switch", "vgd")
    assert forward.value == 0.04


def test_mode_worst_takes_the_lower_target_on_a_tie(bench):
    results = {345: mode_figures(bench, 1.8, 1.9, 0.04), 285: mode_figures(bench, 1.8, 1.9, 0.04)}
    voltage, forward = bench.mode_worst(results)
    assert voltage.target == 285 and forward.target == 285


@pytest.mark.parametrize("garble", ["empty", "no_devices", "nan", "missing", "text"])
def test_mode_worst_refuses_garbled_figures(bench, garble):
    results = {285: mode_figures(bench, 1.8, 1.9, 0.04), 315: mode_figures(bench, 1.8, 1.9, 0.04)}
    device = next(iter(results[315]))
    if garble == "empty":
        results = {}
    elif garble == "no_devices":
        results[315] = {}
    elif garble == "nan":
        results[315][device]["vds"] = math.nan
    elif garble == "missing":
        del results[315][device]["fwd"]
    elif garble == "text":
        results[315][device]["vgs"] = "1.8"
    with pytest.raises(MeasurementError):
        bench.mode_worst(results)


# Record

def record_case(bench, tmp_path, broken_at_lowest):
    parts = [bench.Device("dbank", "bit 1", "xdut.xdbank.n1", "xdut.xdbank.g1", "0", "0", 12, "xdut.xdbank.x14"),
             bench.Device("m2", "M2", "out", "xdut.vcas2", "xdut.xcore.d1", "0", 30, "xdut.xcore.x3")]

    def figures(switch, cascode, forward):
        return {parts[0]: {"vgd": switch - 0.01, "vgs": 0.0, "vds": switch, "fwd": forward},
                parts[1]: {"vgd": 0.8, "vgs": 0.8, "vds": cascode, "fwd": -1.4}}

    lowest = 2.001 if broken_at_lowest else 1.99
    results = {0: {None: figures(1.98, 1.6, 0.0), -60: figures(lowest, 1.62, 0.0), -50: figures(1.995, 1.7, 0.35)},
               15: {None: figures(1.98, 1.6, 0.0), -60: figures(1.98, 1.62, 0.0), -50: figures(1.98, 1.9, 0.0),
                    -40: figures(1.98, 2.3, 0.02)}}
    allowed = {code: bench.allowed_level({level: (bench.top(value)[0], bench.top_forward(value)[0])
                                          for level, value in rows.items() if level is not None})
               for code, rows in results.items()}
    folder = tmp_path / "spec" / "devices" / "ff_n40C_1v98_rchigh"
    point = sim.Point("ff_n40C_1v98_rchigh", "ff", 1.98, -40.0, "", folder, folder / "header.spice",
                      folder / "cells.spice")
    picks = {285: SimpleNamespace(code=15), 315: SimpleNamespace(code=15),
             345: trim.TrimError("the sweep does not reach 345 MHz")}
    text = bench.record_text(point, [0, 15], picks, {0: 351.4e6, 15: 261.1e6}, parts, results, allowed, 3.2, 17.5)
    print(text)
    return text


def test_record_names_no_safe_level(bench, tmp_path):
    text = record_case(bench, tmp_path, broken_at_lowest=True)
    assert re.search(r"\n  code 0 +below the ladder +-60 dBm, 2\.001 V \(dbank bit 1 vds\)\n", text)
    assert "code 15 (picked for 285 and 315 MHz)" in text
    assert "-40 dBm, 2.300 V (M2 vds)" in text
    prose = " ".join(text.split())
    assert "At code 0, no level of the ladder keeps the rating. At -60 dBm the largest voltage is 2.001 V" in prose
    assert "refused 345 MHz (the sweep does not reach 345 MHz)" in prose
    assert "Run time: 17.5 minutes" in text


def test_record_names_the_first_forward_bias(bench, tmp_path):
    text = record_case(bench, tmp_path, broken_at_lowest=False)
    assert re.search(r"\n  code 0 +-60 dBm +-50 dBm, forward bias 0\.350 V \(dbank bit 1\)\n", text)
    assert "Every code keeps the rating at -60 dBm." in text
