"""Device voltage bench: the switches, M1 and M2 under a strong tone."""

import sys
import textwrap
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from syltune import measure, netlist, sim  # noqa: E402
from syltune.report import stamp  # noqa: E402
from syltune.spicedata import SpiceDataError, read_wrdata  # noqa: E402

# Take 10 dB steps below -20 dBm, where the amplifier is near linear, to keep
# the run near 15 minutes on one core.
CODES = (0, 15)
LEVELS_DBM = (-40.0, -30.0, -20.0, -15.0, -10.0, -5.0)
START_MHZ, STOP_MHZ, STEP_MHZ = 235.0, 400.0, 0.25

# 64 points a cycle of the tone leave 21 a cycle of its third harmonic, and
# sample a sine's peak within 0.12%.
POINTS_PER_CYCLE = 64

# At code 0 the off units' inner nodes, pumped through their drain junctions
# by the swing, creep for about 1 us (most at -20 and -5 dBm), so the record
# starts 1.4 us in. The window before it serves the settling check.
SETTLE_US = 1.2
WINDOW_US = 0.2
SETTLED_MV_PER_US = 20.0
MIN_POINTS = 16

# The kit gives no rating for nfet_01v8, so the highest supply of the
# specification stands in (see RATING_SOURCE).
RATING_V = 1.98
RATING_SOURCE = (
    "The kit under $PDK_ROOT (sky130A) gives no operating or absolute maximum voltage for\n"
    "sky130_fd_pr__nfet_01v8. It holds no sky130_fd_pr documentation, and the only voltage\n"
    "limits in its model files, the safe-operating-area parameters (vds_max, vgs_max and the\n"
    "like) in libs.tech/ngspice/parameters/invariant.spice, belong to the 20 V devices\n"
    "(sky130_fd_pr__nfet_20v0 and its variants). The rating used is therefore 1.98 V, the\n"
    "highest supply of the specification, for every terminal pair."
)

KINDS = ("vgd", "vgs", "vds")
GROUPS = ("gsbank", "dbank", "m1", "m2")
TOP = sim.ROOT / "spice" / "syltune_lna.spice"
RUN = "signoff sim corners/records.toml devices --corner {corner} --samples 0 --out {out}"


class Device(NamedTuple):
    group: str
    label: str
    drain: str
    gate: str
    source: str
    fingers: int
    first: str


# Devices

def expected_devices():
    """Each switch bit of both banks, M1 and M2, as (group, label, cell, drain, gate, source) in cell nets."""
    expected = []
    for group, cell, source in (("gsbank", "syltune_gsbank", "src"), ("dbank", "syltune_dbank", "vssd")):
        expected += [(group, f"bit {bit}", cell, f"n{bit}", f"g{bit}", source) for bit in range(4)]
    expected += [("m1", "M1", "syltune_core", "d1", "gate", "src"), ("m2", "M2", "syltune_core", "out", "vcas", "d1")]
    return expected


def devices(cells_text, top_text):
    """The switches, M1 and M2 of the extracted cells, with their nets named as in the testbench."""
    cells = netlist.subcircuits(cells_text)
    maps = netlist.bench_nets(cells_text, top_text)
    expected = expected_devices()
    found = {entry: [] for entry in expected}
    for cell in sorted({entry[2] for entry in expected}):
        if cell not in cells or cell not in maps:
            raise sim.SimulationError(f"{cell} is missing from the netlist or the top")
        for fields in cells[cell][1]:
            if not fields[0].startswith("x") or len(fields) < 6 or fields[5] != "sky130_fd_pr__nfet_01v8":
                continue
            drain, gate, source = fields[1:4]

            # skip dummies, whose terminals share one net
            if drain == gate == source:
                continue
            match = [entry for entry in expected if entry[2] == cell and entry[4] == gate
                     and {entry[3], entry[5]} == {drain, source}]
            if len(match) != 1:
                raise sim.SimulationError(f"{cell}: {fields[0]} on {drain} {gate} {source} is none of the expected devices")
            found[match[0]].append(fields[0])
    result = []
    for entry in expected:
        group, label, cell, drain, gate, source = entry
        if not found[entry]:
            raise sim.SimulationError(f"{cell}: no device on {drain} {gate} {source} ({group} {label})")
        wiring = maps[cell]
        result.append(Device(group, label, wiring.net(drain), wiring.net(gate), wiring.net(source), len(found[entry]),
                             f"{wiring.path}.{found[entry][0]}"))
    return result


# Measurements

def largest(time, value, start, stop):
    """Largest absolute value of a record between start and stop."""
    try:
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise measure.MeasurementError(f"record is not numeric ({error})") from None
    if time.ndim != 1 or value.shape != time.shape:
        raise measure.MeasurementError(f"time {time.shape} and value {value.shape} are not one record")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise measure.MeasurementError("record holds non-finite values")
    if np.any(np.diff(time) < 0):
        raise measure.MeasurementError("time runs backwards")
    if not start < stop:
        raise measure.MeasurementError(f"window {start:g} to {stop:g} s is empty")
    slack = 1e-9 * (stop - start)
    if time.size == 0 or start < time[0] - slack or stop > time[-1] + slack:
        span = f"{time[0]:g} to {time[-1]:g} s" if time.size else "empty"
        raise measure.MeasurementError(f"window {start:g} to {stop:g} s lies outside the record ({span})")
    inside = (time >= start - slack) & (time <= stop + slack)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise measure.MeasurementError(f"window {start:g} to {stop:g} s holds {np.count_nonzero(inside)} points, "
                                       f"at least {MIN_POINTS} needed")
    return float(np.max(np.abs(value[inside])))


def drift_mv_per_us(earlier, later, apart_us):
    """Change of a figure between two windows apart_us apart, in millivolts per microsecond."""
    values = np.array([earlier, later, apart_us], dtype=float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"drift of {earlier!r} to {later!r} over {apart_us!r} us is not finite")
    if apart_us <= 0:
        raise measure.MeasurementError(f"windows must be apart, got {apart_us:g} us")
    return 1e3 * abs(later - earlier) / apart_us


def terminal_voltages(record, device):
    """Gate-drain, gate-source and drain-source voltage of a device from a record of its nets."""
    def net(name):
        if name == "0":
            return 0.0
        key = f"v({name})"
        if key not in record:
            raise measure.MeasurementError(f"the record holds no {key}")
        return np.asarray(record[key], dtype=float)

    drain, gate, source = net(device.drain), net(device.gate), net(device.source)
    return {"vgd": gate - drain, "vgs": gate - source, "vds": drain - source}


def worst(figures, group, kind):
    """Largest figure of one kind over a group's devices, and the device that sets it."""
    candidates = [(value[kind], device) for device, value in figures.items() if device.group == group]
    if not candidates:
        raise measure.MeasurementError(f"no {group} device was measured")
    value, device = max(candidates, key=lambda pair: pair[0])
    return value, device


def allowed_level(rows, rating):
    """Highest level up to which every level of the ladder keeps every figure within the rating, or None."""
    if not rows:
        raise measure.MeasurementError("no levels were measured")
    levels = sorted(rows)
    if len(set(levels)) != len(levels):
        raise measure.MeasurementError("a level is repeated")
    allowed = None
    for level in levels:
        value = rows[level]
        if not np.isfinite(value):
            raise measure.MeasurementError(f"{level:g} dBm: largest voltage {value!r} is not finite")
        if value > rating:
            break
        allowed = level
    return allowed


# Runs

def tag(level):
    if level is None:
        return "dc"
    return f"{'m' if level < 0 else 'p'}{abs(level):g}dbm"


def nets_of(parts):
    return sorted({net for device in parts for net in (device.drain, device.gate, device.source) if net != "0"})


def gain_peaks(point, parts):
    """Gain peak of each code at the corner, and the operating point's node voltages."""
    nets = nets_of(parts)
    control = []
    for code in CODES:
        control += [f"alterparam code={code}", "reset", "op", "print " + " ".join(f"v({net})" for net in nets),
                    sim.ac_line(START_MHZ, STOP_MHZ, STEP_MHZ), f"wrdata peak_code{code}.txt v(out)", "destroy all"]
    body = ".param code=0\n" + sim.testbench("{code}")
    sim.progress(f"gain peaks and operating points of codes {' and '.join(map(str, CODES))} at {point.corner}")
    log = sim.run(point, "peaks", sim.deck(point, "gain peaks and operating points", body, "\n".join(control)))
    levels = sim.printed(log, [f"v({net})" for net in nets], times=len(CODES))
    peaks, operating = {}, {}
    for index, code in enumerate(CODES):
        vectors = read_wrdata(point.folder / f"peak_code{code}.txt")
        peak, gain = measure.gain_peak(vectors["frequency"], 20 * np.log10(np.abs(vectors["v(out)"])))
        sim.progress(f"code {code}: peak {peak / 1e6:.2f} MHz, {gain:.2f} dB")
        peaks[code] = peak
        operating[code] = {name: values[index] for name, values in levels.items()}
    return peaks, operating


def tone(point, parts, code, freq, level):
    """Largest voltages of every device over the settled record of one tone, and the largest drift."""
    nets = " ".join(f"v({net})" for net in nets_of(parts))
    step = 1.0 / (POINTS_PER_CYCLE * freq)
    earlier = SETTLE_US * 1e-6
    start = earlier + WINDOW_US * 1e-6
    stop = start + WINDOW_US * 1e-6
    name = f"tone_code{code}_{tag(level)}"
    amplitude = measure.emf_peak_for_dbm(level)
    body = sim.testbench(code, stimulus=f"VEMF emf 0 dc 0 sin(0 {amplitude:.6e} {freq:.6e})")

    # save from two steps ahead, so that the first window lies inside the record
    control = f"save {nets}\ntran {step:.4e} {stop:.4e} {earlier - 2 * step:.4e} {step:.4e}\nwrdata {name}.txt {nets}"
    sim.progress(f"code {code}, {level:g} dBm at {freq / 1e6:.2f} MHz, {stop * 1e6:g} us in steps of {step * 1e12:.1f} ps")
    sim.run(point, name, sim.deck(point, f"device voltages, code {code}, {level:g} dBm", body, control))
    try:
        record = read_wrdata(point.folder / f"{name}.txt")
    except SpiceDataError as error:
        raise sim.SimulationError(str(error)) from None

    # measure the record and the window before it
    figures, moves = {}, []
    for device in parts:
        waves = terminal_voltages(record, device)
        figures[device] = {}
        for kind in KINDS:
            before = largest(record["time"], waves[kind], earlier, start)
            value = largest(record["time"], waves[kind], start, stop)
            figures[device][kind] = value
            moves.append((drift_mv_per_us(before, value, WINDOW_US), device, kind))

    # check that the record has settled
    drift, device, kind = max(moves, key=lambda move: move[0])
    sim.progress(f"code {code}, {level:g} dBm: largest drift {drift:.2f} mV/us ({device.group} {device.label} {kind})")
    if drift > SETTLED_MV_PER_US:
        raise sim.SimulationError(f"code {code}, {level:g} dBm: {device.group} {device.label} {kind} not settled, "
                                  f"{drift:.2f} mV/us, {SETTLED_MV_PER_US:g} allowed")
    return figures, drift


def dc_figures(parts, operating):
    figures = {}
    for device in parts:
        figures[device] = {kind: abs(float(value)) for kind, value in terminal_voltages(operating, device).items()}
    return figures


# Record

def shown(net):
    return "VSS" if net == "0" else net


def net_names(device, kind):
    pair = {"vgd": (device.gate, device.drain), "vgs": (device.gate, device.source),
            "vds": (device.drain, device.source)}[kind]
    return " and ".join(shown(net) for net in pair)


def top(figures):
    """Largest figure of any kind over every device, with its device and kind."""
    return max(((value[kind], device, kind) for device, value in figures.items() for kind in KINDS),
               key=lambda entry: entry[0])


def record_text(point, peaks, parts, table, results, allowed, drift):
    try:
        out = point.folder.resolve().parents[2].relative_to(sim.ROOT)
    except (IndexError, ValueError):
        out = point.folder.resolve().parents[2]

    def paragraph(text):
        return textwrap.wrap(text, 88)

    command = RUN.format(corner=point.corner, out=out)
    made = stamp(command)
    lines = [
        f"Syltune device voltages at {point.corner}",
        "",
        f"Run:     {command}",
        f"Corner:  {point.corner} ({point.process}, {point.temp:g} C, {point.vdd:g} V)",
        f"Commit:  {made['commit']}" + (" (working tree with uncommitted changes)" if made["changed"] else ""),
        f"Date:    {made['date']}",
        "Netlist: the core and both banks extracted from build/layout (capacitance only),",
        "         the bias block and the routes between the cells from the schematic",
        "",
        *paragraph(
            "The amplifier is simulated on its board, fed by a sine EMF behind 50 ohm at the gain peak that "
            "an AC run finds for each code at this corner ("
            + " and ".join(f"code {code} at {peaks[code] / 1e6:.2f} MHz" for code in CODES) + "). "
            f"Each transient starts from the operating point and runs {SETTLE_US + 2 * WINDOW_US:g} us in steps of "
            f"1/({POINTS_PER_CYCLE} f). The figures are the largest absolute voltages over the last "
            f"{WINDOW_US:g} us. Against the {WINDOW_US:g} us before, no figure moved by more than "
            f"{drift:.1f} mV/us (the limit is {SETTLED_MV_PER_US:g} mV/us)."),
        "",
        *paragraph(
            "The dc rows are the operating point without a tone. A level is the power available from the "
            "50 ohm source. A bank row covers every switch of the bank and names the bit whose switches set "
            "it, because every switch of a bit sits on the same three nets."),
        "",
        "The devices, with their nets as the testbench names them:",
        "",
        f"  {'device':<14} {'fingers':>7}  {'drain':<16} {'gate':<16} {'source':<16} first extracted",
    ]
    for device in parts:
        lines.append(f"  {device.group + ' ' + device.label:<14} {device.fingers:>7}  {device.drain:<16} "
                     f"{device.gate:<16} {shown(device.source):<16} {device.first}")
    lines += [
        "",
        "Largest voltages (V) and the device that sets each:",
        "",
        f"  {'level':>7} {'code':>4}  {'group':<7}" + "".join(f" {kind:>7} {'set by':<7}" for kind in KINDS),
    ]
    for level, code, group, cells in table:
        row = f"  {('dc' if level is None else f'{level:g} dBm'):>7} {code:>4}  {group:<7}"
        for value, device in cells:
            row += f" {value:7.3f} {device.label.replace(' ', ''):<7}"
        lines.append(row)
    lines += [
        "",
        "Rating",
        "",
        RATING_SOURCE,
        "",
        "Largest allowed input",
        "",
    ]

    def largest_at(level):
        entries = []
        for code in CODES:
            value, device, kind = top(results[(code, level)])
            entries.append(f"{value:.3f} V at code {code} ({device.group} {device.label} {kind})")
        return " and ".join(entries)

    if allowed is None:
        lowest = min(LEVELS_DBM)
        lines += paragraph(
            f"No level of the ladder ({', '.join(f'{level:g}' for level in LEVELS_DBM)} dBm) keeps every "
            f"device within {RATING_V:g} V at both codes. At {lowest:g} dBm the largest voltage is "
            f"{largest_at(lowest)}. Without a tone it is {largest_at(None)}.")
    else:
        lines += paragraph(f"Every device stays within {RATING_V:g} V at both codes at every level up to "
                           f"{allowed:g} dBm.")
    return "\n".join(line.rstrip() for line in lines) + "\n"


def main():
    point = sim.Point.from_environment()
    parts = devices(point.netlist.read_text(), TOP.read_text())
    for device in parts:
        sim.progress(f"{device.group} {device.label}: {device.fingers} fingers on {device.drain} {device.gate} {device.source}")

    peaks, operating = gain_peaks(point, parts)

    # run every level at both codes
    results, drifts = {}, []
    for code in CODES:
        results[(code, None)] = dc_figures(parts, operating[code])
        for level in LEVELS_DBM:
            results[(code, level)], drift = tone(point, parts, code, peaks[code], level)
            drifts.append(drift)

    # print the largest of each kind over each group
    table, overall = [], {}
    for code in CODES:
        print(f"peak_code{code}_mhz = {peaks[code] / 1e6:.3f}")
    for level in (None,) + LEVELS_DBM:
        for code in CODES:
            figures = results[(code, level)]
            for group in GROUPS:
                cells = []
                for kind in KINDS:
                    value, device = worst(figures, group, kind)
                    cells.append((value, device))
                    name = f"{group}_{kind}_code{code}_{tag(level)}"
                    print(f"{name} = {value:.4f}")
                    if group in ("gsbank", "dbank"):
                        print(f"{name}_bit = {device.label.split()[-1]}")
                    sim.progress(f"{tag(level)} code {code}: {group} {kind} {value:.4f} V at {device.label} "
                                 f"({net_names(device, kind)})")
                table.append((level, code, group, cells))
            largest_value = top(figures)[0]
            print(f"largest_code{code}_{tag(level)} = {largest_value:.4f}")
            if level is not None:
                overall[level] = max(overall.get(level, 0.0), largest_value)

    # find the largest level within the rating
    allowed = allowed_level(overall, RATING_V)
    within = sum(1 for level in LEVELS_DBM if allowed is not None and level <= allowed)
    print(f"rating_v = {RATING_V:.3f}")
    print(f"allowed_levels = {within}")
    if allowed is not None:
        print(f"allowed_dbm = {allowed:.1f}")
    sim.progress("largest allowed input: " + ("none of the levels" if allowed is None else f"{allowed:g} dBm"))

    summary = point.folder / "device_voltages.txt"
    summary.write_text(record_text(point, peaks, parts, table, results, allowed, max(drifts)))
    sim.progress(f"wrote {summary}")


if __name__ == "__main__":
    main()
