# Device voltage bench tests

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from syltune import sim
from syltune.measure import MeasurementError

BENCH = Path(__file__).resolve().parents[1] / "benches" / "device_voltages.py"
TOP = Path(__file__).resolve().parents[1] / "spice" / "syltune_lna.spice"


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
    device = bench.Device("dbank", "bit 3", "xdut.xdbank.n3", "xdut.xdbank.g3", "0", 32, "xdut.xdbank.x12")
    record = {"v(xdut.xdbank.n3)": np.array([1.98, 2.5, 1.4]), "v(xdut.xdbank.g3)": np.array([0.0, 0.1, -0.1])}
    voltages = bench.terminal_voltages(record, device)
    assert np.allclose(voltages["vgd"], [-1.98, -2.4, -1.5])
    assert np.allclose(voltages["vgs"], [0.0, 0.1, -0.1])
    assert np.allclose(voltages["vds"], [1.98, 2.5, 1.4])


def test_terminal_voltages_need_every_net(bench):
    device = bench.Device("m2", "M2", "out", "xdut.vcas", "xdut.xcore.d1", 30, "xdut.xcore.x3")
    with pytest.raises(MeasurementError, match="no v\\(xdut.xcore.d1\\)"):
        bench.terminal_voltages({"v(out)": np.ones(3), "v(xdut.vcas)": np.ones(3)}, device)


# Worst of a group

def figures_of(bench, values):
    devices = [bench.Device("dbank", f"bit {bit}", f"n{bit}", f"g{bit}", "0", 4, f"x{bit}") for bit in range(len(values))]
    return {device: {"vgd": value, "vgs": 0.0, "vds": 0.0} for device, value in zip(devices, values)}


@pytest.mark.parametrize("values, bit", [([2.4, 3.1], 1), ([3.1, 2.4], 0)])
def test_worst_picks_the_larger_in_either_order(bench, values, bit):
    value, device = bench.worst(figures_of(bench, values), "dbank", "vgd")
    assert value == 3.1
    assert device.label == f"bit {bit}"


def test_worst_needs_the_group(bench):
    with pytest.raises(MeasurementError, match="no gsbank device"):
        bench.worst(figures_of(bench, [2.0]), "gsbank", "vgd")


# Largest allowed level

@pytest.mark.parametrize("rows", [
    {-40.0: 1.90, -30.0: 1.97, -20.0: 2.10},
    {-20.0: 2.10, -30.0: 1.97, -40.0: 1.90},
])
def test_allowed_level_in_either_order(bench, rows):
    assert bench.allowed_level(rows, 1.98) == -30.0


def test_allowed_level_takes_the_rating_itself(bench):
    assert bench.allowed_level({-40.0: 1.90, -30.0: 1.98}, 1.98) == -30.0


def test_allowed_level_stops_at_the_first_excess(bench):
    assert bench.allowed_level({-40.0: 2.00, -30.0: 1.97}, 1.98) is None


@pytest.mark.parametrize("rows", [{}, {-40.0: math.nan}])
def test_allowed_level_refuses_a_garbled_ladder(bench, rows):
    with pytest.raises(MeasurementError):
        bench.allowed_level(rows, 1.98)


# Devices of the extracted netlist

def test_devices_of_the_extraction(bench, cases):
    parts = bench.devices((cases / "device_cells.spice").read_text(), TOP.read_text())
    named = {(device.group, device.label): device for device in parts}
    print("\n".join(f"{device.group} {device.label}: {device.drain} {device.gate} {device.source}" for device in parts))
    assert len(parts) == 10
    assert named[("gsbank", "bit 1")] == bench.Device("gsbank", "bit 1", "xdut.xgsbank.n1", "xdut.xgsbank.g1", "src",
                                                      1, "xdut.xgsbank.x2")
    assert named[("gsbank", "bit 3")].fingers == 2
    assert named[("dbank", "bit 1")][2:5] == ("xdut.xdbank.n1", "xdut.xdbank.g1", "0")
    assert named[("m1", "M1")][2:6] == ("xdut.xcore.d1", "xdut.gate", "src", 2)
    assert named[("m2", "M2")][2:5] == ("out", "xdut.vcas", "xdut.xcore.d1")


@pytest.mark.parametrize("case, message", [
    ("device_cells_missing_bit.spice", "no device on n2 g2 vssd"),
    ("device_cells_crossed.spice", "none of the expected devices"),
])
def test_devices_refuse_a_garbled_netlist(bench, cases, case, message):
    with pytest.raises(sim.SimulationError, match=message):
        bench.devices((cases / case).read_text(), TOP.read_text())
