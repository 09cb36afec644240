"""Device voltage bench: every nfet under a tone, against the rating."""

import dataclasses
import math
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from syltune import measure, netlist, sim, tester, trim  # noqa: E402
from syltune.report import stamp  # noqa: E402
from syltune.spicedata import SpiceDataError, read_wrdata  # noqa: E402

END_CODES = (0, 15)
TARGETS_MHZ = (285, 315, 345)
START_MHZ, STOP_MHZ, STEP_MHZ = 235.0, 400.0, 0.25

# Each code climbs the coarse ladder until a level breaks the rating. The
# next level is then interpolated on the EMF between the highest level kept and
# the lowest broken, until the two are 1 dB apart. The excess over the rating
# grows nearly in proportion to the EMF, so two runs usually settle it, and a
# corner stays near 20 minutes on 3 cores. Levels above the first broken one
# are not run.
LADDER_DBM = (-60, -50, -40, -30, -20, -10)
RESOLUTION_DB = 1
JOBS = 3

# 64 points a cycle of the tone leave 21 a cycle of its third harmonic, and
# sample a sine's peak within 0.12%.
POINTS_PER_CYCLE = 64

# At code 0 the off units' inner nodes, pumped through their drain junctions
# by the swing, creep for about 1 us at -20 dBm and above, so the record
# starts 1.4 us in. The window before it serves the settling check.
SETTLE_US = 1.2
WINDOW_US = 0.2
SETTLED_MV_PER_US = 20.0
MIN_POINTS = 16

# The highest supply of the specification plus 1%, because an on switch's
# gate already holds the supply without a signal (see RATING_SOURCE).
RATING_V = 2.0
FORWARD_V = 0.3
RATING_SOURCE = (
    "The SkyWater SKY130 PDK documentation (Device details, 1.8V NMOS FET) gives the range in which "
    "the sky130_fd_pr__nfet_01v8 models are valid as VDS and VGS from 0 to 1.95 V and VBS from +0.3 to "
    "-1.95 V. The kit under $PDK_ROOT states no other rating. The specification runs the devices at up "
    f"to 1.98 V, and an on switch's gate already holds that supply without a signal, so the rating is "
    f"{RATING_V:.1f} V peak (1.98 V plus 1%) from gate to source, gate to drain and drain to source of "
    f"every nfet, and a forward bias of at most {FORWARD_V:.1f} V on every source and drain junction "
    "(bulk above source or drain).",
    "Reverse junction bias and the bodies of the MIM capacitors and poly resistors to the substrate "
    "are not held to it, because no document on this machine rates them. OUT swings about VDD by "
    "design, so M2's drain and the load resistor's end sit above the supply. M2's drain-source voltage "
    "is rated and checked, while its drain junction's reverse bias and the resistor's body are not.",
)

KINDS = ("vgd", "vgs", "vds")
FORWARD = "fwd"
# Dummies hold drain, gate and source on one net, so they count in the junction figure alone.
GROUPS = ("gsbank", "dbank", "m1", "m2", "bias")
NFET = "sky130_fd_pr__nfet_01v8"
TOP = sim.ROOT / "spice" / "syltune_lna.spice"
RUN = "signoff sim corners/records.toml devices --corner {corner} --samples 0 --out {out}"


class Device(NamedTuple):
    group: str
    label: str
    drain: str
    gate: str
    source: str
    bulk: str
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


def mos_fields(fields):
    """Instance name, four terminals and finger count of a MOS line, or None for any other line."""
    if not fields[0].startswith("x"):
        return None
    positional = [field for field in fields if "=" not in field]
    model = positional[-1]
    if "fet" not in model:
        return None
    if model != NFET:
        raise sim.SimulationError(f"{fields[0]} is a {model}, which has no rating here")
    terminals = positional[1:-1]
    if len(terminals) != 4:
        raise sim.SimulationError(f"{fields[0]} has {len(terminals)} terminals, drain, gate, source and bulk expected")
    fingers = 1
    for field in fields:
        if field.startswith("nf="):
            try:
                fingers = int(float(field[3:]))
            except ValueError:
                raise sim.SimulationError(f"{fields[0]}: {field} is not a finger count") from None
    return fields[0], terminals, fingers


def devices(cells_text, top_text):
    """Every nfet of the cells under the top, merged by nets, with the nets named as in the testbench.

    In a cell that holds switches or M1 and M2, every nfet must be one of them or a dummy
    (drain, gate and source on one net). The nfets of any other cell are measured by instance.
    """
    cells = netlist.subcircuits(cells_text)
    maps = netlist.bench_nets(cells_text, top_text)
    expected = expected_devices()
    watched = {entry[2] for entry in expected}
    for cell in sorted(watched):
        if cell not in cells or cell not in maps:
            raise sim.SimulationError(f"{cell} is missing from the netlist or the top")

    # sort each nfet into a device
    found, labels = {}, {}
    for cell in sorted(maps):
        for fields in cells[cell][1]:
            mos = mos_fields(fields)
            if mos is None:
                continue
            instance, (drain, gate, source, bulk), fingers = mos
            if cell in watched:
                match = [entry for entry in expected if entry[2] == cell and entry[4] == gate
                         and {entry[3], entry[5]} == {drain, source}]
                if len(match) == 1:
                    key = match[0]
                elif drain == gate == source:
                    key = ("dummy", f"{cell.removeprefix('syltune_')} {drain}", cell, drain, gate, source, bulk)
                else:
                    raise sim.SimulationError(f"{cell}: {instance} on {drain} {gate} {source} is none of the expected "
                                              "devices and not a dummy")
            else:
                key = (cell.removeprefix("syltune_"), instance[1:].upper(), cell, drain, gate, source, bulk)
            entry = found.setdefault(key, {"bulks": set(), "fingers": 0, "first": instance})
            entry["bulks"].add(bulk)
            entry["fingers"] += fingers
            labels.setdefault(key, len(labels))

    # name the nets as the testbench does
    result = []
    for entry in expected:
        if entry not in found:
            group, label, cell, drain, gate, source = entry
            raise sim.SimulationError(f"{cell}: no device on {drain} {gate} {source} ({group} {label})")
    ordered = expected + sorted((key for key in found if key not in expected), key=lambda key: (key[0], labels[key]))
    for key in ordered:
        group, label, cell, drain, gate, source = key[:6]
        entry = found[key]
        if len(entry["bulks"]) != 1:
            raise sim.SimulationError(f"{cell}: {group} {label} has fingers on bulks {', '.join(sorted(entry['bulks']))}")
        wiring = maps[cell]
        result.append(Device(group, label, wiring.net(drain), wiring.net(gate), wiring.net(source),
                             wiring.net(entry["bulks"].pop()), entry["fingers"], f"{wiring.path}.{entry['first']}"))
    return result


# Measurements

def window(time, value, start, stop):
    """Samples of a record between start and stop, after checking the record."""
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
    return value[inside]


def largest(time, value, start, stop):
    """Largest absolute value of a record between start and stop."""
    return float(np.max(np.abs(window(time, value, start, stop))))


def highest(time, value, start, stop):
    """Highest signed value of a record between start and stop."""
    return float(np.max(window(time, value, start, stop)))


def drift_mv_per_us(earlier, later, apart_us):
    """Change of a figure between two windows apart_us apart, in millivolts per microsecond."""
    values = np.array([earlier, later, apart_us], dtype=float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"drift of {earlier!r} to {later!r} over {apart_us!r} us is not finite")
    if apart_us <= 0:
        raise measure.MeasurementError(f"windows must be apart, got {apart_us:g} us")
    return 1e3 * abs(later - earlier) / apart_us


def terminal_voltages(record, device):
    """Gate-drain, gate-source and drain-source voltage, and the bulk over source and drain, from a record."""
    # take ground as zeros over the record's time, so that a device on ground alone still has a record
    ground = np.zeros(len(record["time"])) if "time" in record else 0.0

    def net(name):
        if name == "0":
            return ground
        key = f"v({name})"
        if key not in record:
            raise measure.MeasurementError(f"the record holds no {key}")
        return np.asarray(record[key], dtype=float)

    drain, gate, source, bulk = net(device.drain), net(device.gate), net(device.source), net(device.bulk)
    return {"vgd": gate - drain, "vgs": gate - source, "vds": drain - source, "vbs": bulk - source, "vbd": bulk - drain}


def forward_bias(highest_vbs, highest_vbd):
    """Largest forward bias of a device's two junctions; a negative figure means both stay reversed."""
    values = np.array([highest_vbs, highest_vbd], dtype=float)
    if values.shape != (2,) or not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"junction figures {highest_vbs!r} and {highest_vbd!r} are not finite")
    return float(np.max(values))


def worst(figures, group, kind):
    """Largest figure of one kind over a group's devices, and the device that sets it."""
    candidates = [(value[kind], device) for device, value in figures.items() if device.group == group]
    if not candidates:
        raise measure.MeasurementError(f"no {group} device was measured")
    value, device = max(candidates, key=lambda pair: pair[0])
    return value, device


def excess(voltage, forward, rating=RATING_V, forward_rating=FORWARD_V):
    """How far a level's largest terminal voltage or forward bias goes past the rating; zero or less keeps it."""
    if not (np.isfinite(voltage) and np.isfinite(forward)):
        raise measure.MeasurementError(f"largest voltage {voltage!r} or forward bias {forward!r} is not finite")
    return float(max(voltage - rating, forward - forward_rating))


def keeps(voltage, forward, rating=RATING_V, forward_rating=FORWARD_V):
    """Whether a level's largest terminal voltage and largest forward bias keep the rating."""
    return excess(voltage, forward, rating, forward_rating) <= 0.0


def allowed_level(rows, rating=RATING_V, forward_rating=FORWARD_V):
    """Highest level up to which every measured level keeps the rating, or None.

    rows maps each level to its largest terminal voltage and largest forward bias.
    """
    if not rows:
        raise measure.MeasurementError("no levels were measured")
    allowed = None
    for level in sorted(rows):
        try:
            voltage, forward = rows[level]
        except (TypeError, ValueError):
            raise measure.MeasurementError(f"{level:g} dBm: {rows[level]!r} is not a voltage and a forward bias") from None
        if not keeps(voltage, forward, rating, forward_rating):
            break
        allowed = level
    return allowed


def next_level(excesses, ladder=LADDER_DBM, resolution=RESOLUTION_DB):
    """The next level to run for one code, or None when its allowed level is resolved.

    excesses maps each level already run to its excess over the rating.
    """
    if not ladder or list(ladder) != sorted(set(ladder)):
        raise ValueError(f"ladder {ladder!r} must rise without repeats")
    for level, value in excesses.items():
        if not np.isfinite(value):
            raise measure.MeasurementError(f"{level:g} dBm: excess {value!r} is not finite")

    # climb the coarse ladder up to its first broken level
    for level in ladder:
        if level not in excesses:
            return level
        if excesses[level] > 0:
            break

    # bracket the edge between the highest level kept and the lowest broken
    broken = [level for level, value in excesses.items() if value > 0]
    if not broken:
        return None
    high = min(broken)
    below = [level for level, value in excesses.items() if value <= 0 and level < high]
    if not below:
        return None
    low = max(below)
    if high - low <= resolution:
        return None

    # interpolate on the EMF, and step at least one resolution into the bracket
    emf_low, emf_high = 10 ** (low / 20), 10 ** (high / 20)
    emf = emf_low + (emf_high - emf_low) * -excesses[low] / (excesses[high] - excesses[low])
    guess = math.floor(20 * math.log10(emf) / resolution) * resolution
    return min(max(guess, low + resolution), high - resolution)


# Runs

def tag(level):
    if level is None:
        return "dc"
    return f"{'m' if level < 0 else 'p'}{abs(level):g}dbm"


def nets_of(parts):
    return sorted({net for device in parts for net in (device.drain, device.gate, device.source, device.bulk)
                   if net != "0"})


def picked_codes(point):
    """The code that the tester's sweep picks for each target; a refusal comes back as its TrimError."""
    sweep = tester.tester_sweep(point)
    picks = trim.pick_codes(sweep, TARGETS_MHZ, log=sim.progress)
    for target, result in picks.items():
        if isinstance(result, trim.TrimError):
            sim.progress(f"{target} MHz: refused ({result})")
        else:
            sim.progress(f"{target} MHz: code {result.code}")
    return picks


def gain_peaks(point, parts, codes):
    """Gain peak of each code at the corner, and the operating point's node voltages."""
    nets = nets_of(parts)
    control = []
    for code in codes:
        control += [f"alterparam code={code}", "reset", "op", "print " + " ".join(f"v({net})" for net in nets),
                    sim.ac_line(START_MHZ, STOP_MHZ, STEP_MHZ), f"wrdata peak_code{code}.txt v(out)", "destroy all"]
    body = ".param code=0\n" + sim.testbench("{code}")
    sim.progress(f"gain peaks and operating points of codes {', '.join(map(str, codes))} at {point.corner}")
    log = sim.run(point, "peaks", sim.deck(point, "gain peaks and operating points", body, "\n".join(control)))
    levels = sim.printed(log, [f"v({net})" for net in nets], times=len(codes))
    peaks, operating = {}, {}
    for index, code in enumerate(codes):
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
        for kind in KINDS + (FORWARD,):
            if kind == FORWARD:
                before = forward_bias(*(highest(record["time"], waves[junction], earlier, start)
                                        for junction in ("vbs", "vbd")))
                value = forward_bias(*(highest(record["time"], waves[junction], start, stop)
                                       for junction in ("vbs", "vbd")))
            else:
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


def climb(point, parts, code, freq):
    """Run one code's levels in its own folder until its allowed level is resolved."""
    own = dataclasses.replace(point, folder=point.folder / f"code{code}")
    results, drifts, excesses = {}, [], {}
    while (level := next_level(excesses)) is not None:
        figures, drift = tone(own, parts, code, freq, level)
        results[level] = figures
        drifts.append(drift)
        voltage, forward = top(figures)[0], top_forward(figures)[0]
        excesses[level] = excess(voltage, forward)
        sim.progress(f"code {code}, {level:g} dBm: largest {voltage:.4f} V, forward {forward:.4f} V, "
                     + ("kept" if excesses[level] <= 0 else "broken"))
    return results, drifts


def dc_figures(parts, operating):
    figures = {}
    for device in parts:
        voltages = terminal_voltages(operating, device)
        figures[device] = {kind: abs(float(voltages[kind])) for kind in KINDS}
        figures[device][FORWARD] = forward_bias(float(voltages["vbs"]), float(voltages["vbd"]))
    return figures


# Record

def shown(net):
    return "VSS" if net == "0" else net


def top(figures):
    """Largest terminal voltage over every device, with its device and kind."""
    return max(((value[kind], device, kind) for device, value in figures.items() for kind in KINDS),
               key=lambda entry: entry[0])


def top_forward(figures):
    """Largest junction forward bias over every device, with its device."""
    return max(((value[FORWARD], device) for device, value in figures.items()), key=lambda entry: entry[0])


def device_name(device):
    if device.group in ("m1", "m2"):
        return device.label
    if device.group == "dummy":
        return f"dummy in {device.label}"
    return f"{device.group} {device.label}"


def described(value, device, kind=None):
    return f"{value:.3f} V ({device_name(device)}{'' if kind is None else ' ' + kind})"


def code_names(codes, picks):
    """Each code with the targets that picked it."""
    names = {}
    for code in codes:
        targets = [target for target, result in picks.items() if not isinstance(result, trim.TrimError)
                   and result.code == code]
        names[code] = f"code {code}" + (f" (picked for {' and '.join(f'{target:g}' for target in targets)} MHz)"
                                         if targets else "")
    return names


def record_text(point, codes, picks, peaks, parts, results, allowed, drift, minutes):
    try:
        out = point.folder.resolve().parents[2].relative_to(sim.ROOT)
    except (IndexError, ValueError):
        out = point.folder.resolve().parents[2]

    def paragraph(text):
        return textwrap.wrap(text, 88)

    names = code_names(codes, picks)
    refused = [f"{target} MHz ({result})" for target, result in picks.items() if isinstance(result, trim.TrimError)]
    command = RUN.format(corner=point.corner, out=out)
    made = stamp(command)
    lines = [
        f"Syltune device voltages at {point.corner}",
        "",
        f"Run:      {command}",
        f"Corner:   {point.corner} ({point.process}, {point.temp:g} C, {point.vdd:g} V)",
        f"Commit:   {made['commit']}" + (" (working tree with uncommitted changes)" if made["changed"] else ""),
        f"Date:     {made['date']}",
        f"Run time: {minutes:.1f} minutes, at most {JOBS} ngspice runs at once, one thread each",
        "Netlist:  the core and both banks extracted from build/layout (capacitance only),",
        "          the bias block and the routes between the cells from the schematic",
        "",
        *paragraph(
            f"The codes are {' and '.join(map(str, END_CODES))}, the ends of the range, and the codes that the "
            "trim procedure picks from the tester's sweep (27 C and 1.80 V, this corner's process) for "
            f"{', '.join(map(str, TARGETS_MHZ[:-1]))} and {TARGETS_MHZ[-1]} MHz"
            + (f". The procedure refused {', '.join(refused)}" if refused else "") + ". "
            "The amplifier is simulated on its board, fed by a sine EMF behind 50 ohm at the gain peak that "
            "an AC run finds for each code at this corner ("
            + ", ".join(f"code {code} at {peaks[code] / 1e6:.2f} MHz" for code in codes) + "). "
            f"Each transient starts from the operating point and runs {SETTLE_US + 2 * WINDOW_US:g} us in steps of "
            f"1/({POINTS_PER_CYCLE} f). The figures are the largest absolute voltages over the last "
            f"{WINDOW_US:g} us, and the highest forward bias of each device's source and drain junctions. "
            f"Against the {WINDOW_US:g} us before, no figure moved by more than {drift:.1f} mV/us "
            f"(the limit is {SETTLED_MV_PER_US:g} mV/us)."),
        "",
        *paragraph(
            "A level is the power available from the 50 ohm source. Each code climbs the ladder "
            f"{', '.join(f'{level:g}' for level in LADDER_DBM)} dBm until a level breaks the rating. Between "
            "the highest level kept and the lowest level broken, the next level is interpolated on the EMF "
            "from their excess over the rating, rounded down to a whole dB and kept inside the gap, until the "
            f"two are {RESOLUTION_DB:g} dB apart. Levels above the first broken one are not run, and a level "
            "that was not run is taken to behave like its neighbours. The dc rows are the operating point "
            "without a tone."),
        "",
        *paragraph(
            "Every nfet of the netlist is measured. The fingers of a device are merged by their nets, which "
            "are the nets that the layout labels, because the extraction numbers the instances afresh. A "
            "dummy has its drain, gate and source on one net, so only its junctions can matter."),
        "",
        "The devices, with their nets as the testbench names them:",
        "",
        f"  {'device':<18} {'fingers':>7}  {'drain':<15} {'gate':<15} {'source':<15} {'bulk':<5} first extracted",
    ]
    for device in parts:
        lines.append(f"  {device.group + ' ' + device.label:<18} {device.fingers:>7}  {shown(device.drain):<15} "
                     f"{shown(device.gate):<15} {shown(device.source):<15} {shown(device.bulk):<5} {device.first}")
    lines += [
        "",
        "Rating",
        "",
    ]
    for text in RATING_SOURCE:
        lines += paragraph(text) + [""]
    lines += [
        "Largest voltages (V)",
        "",
        *paragraph(
            "A group's figure is its largest gate-drain, gate-source or drain-source voltage, and fwd is the "
            "highest forward bias of any source or drain junction. The drain bank's switch sources sit on "
            "ground with their bulk, so fwd is never below zero. The last column names the device and the "
            "terminal pair that set the largest voltage."),
    ]
    for code in codes:
        lines += [
            "",
            f"  {names[code]}, tone at {peaks[code] / 1e6:.2f} MHz",
            "",
            f"  {'level':>7}" + "".join(f" {group:>7}" for group in GROUPS if any(d.group == group for d in parts))
            + f" {'fwd':>7}  {'rating':<7} set by",
        ]
        for level in [None] + sorted(level for level in results[code] if level is not None):
            figures = results[code][level]
            row = f"  {('dc' if level is None else f'{level:g} dBm'):>7}"
            for group in GROUPS:
                if any(device.group == group for device in parts):
                    row += f" {max(worst(figures, group, kind)[0] for kind in KINDS):7.3f}"
            voltage, device, kind = top(figures)
            forward = top_forward(figures)[0]
            verdict = "kept" if keeps(voltage, forward) else "broken"
            lines.append(row + f" {forward:7.3f}  {verdict:<7} {device_name(device)} {kind}")
    lines += [
        "",
        "Largest safe input",
        "",
        *paragraph(
            "The largest safe input is the highest level at which every device keeps the rating at every "
            "level run up to it."),
        "",
    ]
    width = max(len(name) for name in names.values()) + 1
    lines.append(f"  {'code':<{width}} {'largest safe input':<20} first level broken")
    for code in codes:
        levels = sorted(level for level in results[code] if level is not None)
        broken = [level for level in levels if allowed[code] is None or level > allowed[code]]
        first = "none up to the top of the ladder"
        if broken:
            voltage, device, kind = top(results[code][broken[0]])
            forward, junction = top_forward(results[code][broken[0]])
            cause = described(voltage, device, kind)
            if voltage <= RATING_V:
                cause = f"forward bias {described(forward, junction)}"
            first = f"{broken[0]:g} dBm, {cause}"
        safe = "below the ladder" if allowed[code] is None else f"{allowed[code]:g} dBm"
        lines.append(f"  {names[code]:<{width}} {safe:<20} {first}")
    lines.append("")
    none = [code for code in codes if allowed[code] is None]
    if none:
        lowest = min(LADDER_DBM)
        lines += paragraph(
            f"At {'code' if len(none) == 1 else 'codes'} {', '.join(map(str, none))}, no level of the ladder "
            f"keeps the rating. At {lowest:g} dBm "
            "the largest voltage is "
            + ", ".join(f"{described(*top(results[code][lowest]))} at code {code}" for code in none)
            + ". Without a tone it is "
            + ", ".join(f"{described(*top(results[code][None]))} at code {code}" for code in none) + ".")
    else:
        lines += paragraph(f"Every code keeps the rating at {min(LADDER_DBM):g} dBm.")
    return "\n".join(line.rstrip() for line in lines) + "\n"


def main():
    began = time.monotonic()
    point = sim.Point.from_environment()
    parts = devices(point.netlist.read_text(), TOP.read_text())
    for device in parts:
        sim.progress(f"{device.group} {device.label}: {device.fingers} fingers on {device.drain} {device.gate} "
                     f"{device.source} {device.bulk}")

    # pick the codes and find their gain peaks
    picks = picked_codes(point)
    codes = sorted(set(END_CODES) | {result.code for result in picks.values()
                                       if not isinstance(result, trim.TrimError)})
    peaks, operating = gain_peaks(point, parts, codes)

    # climb every code's ladder, a few codes at once, the highest codes first
    # because they hold fewer units off and climb furthest
    results, drifts = {}, []
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        runs = {code: pool.submit(climb, point, parts, code, peaks[code]) for code in reversed(codes)}
        for code, run in runs.items():
            results[code], code_drifts = run.result()
            results[code][None] = dc_figures(parts, operating[code])
            drifts += code_drifts

    # print the figures of every level run
    allowed = {}
    for code in codes:
        print(f"peak_code{code}_mhz = {peaks[code] / 1e6:.3f}")
        for level in [None] + sorted(level for level in results[code] if level is not None):
            figures = results[code][level]
            for group in GROUPS:
                if any(device.group == group for device in parts):
                    value = max(worst(figures, group, kind)[0] for kind in KINDS)
                    print(f"{group}_code{code}_{tag(level)} = {value:.4f}")
            print(f"largest_code{code}_{tag(level)} = {top(figures)[0]:.4f}")
            print(f"forward_code{code}_{tag(level)} = {top_forward(figures)[0]:.4f}")

        # find the largest safe level
        rows = {level: (top(figures)[0], top_forward(figures)[0])
                for level, figures in results[code].items() if level is not None}
        allowed[code] = allowed_level(rows)
        print(f"allowed_levels_code{code} = {sum(1 for level in rows if allowed[code] is not None and level <= allowed[code])}")
        if allowed[code] is not None:
            print(f"allowed_code{code}_dbm = {allowed[code]:.1f}")
        sim.progress(f"code {code}: largest safe input "
                     + ("below the ladder" if allowed[code] is None else f"{allowed[code]:g} dBm"))
    print(f"rating_v = {RATING_V:.3f}")
    print(f"forward_rating_v = {FORWARD_V:.3f}")

    minutes = (time.monotonic() - began) / 60
    summary = point.folder / "device_voltages.txt"
    summary.write_text(record_text(point, codes, picks, peaks, parts, results, allowed, max(drifts), minutes))
    sim.progress(f"wrote {summary} after {minutes:.1f} minutes")


if __name__ == "__main__":
    main()
