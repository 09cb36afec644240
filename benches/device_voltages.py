"""Device voltage bench: every MOS device under a tone, against the rating."""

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

# Receive and blank modes: one tone at each target at the code picked for it,
# from the operating point, with RXEN at VDD or held at VSS past the run.
# On the schematic at ff_n40C_1v98_rchigh, runs of 0.6 us gave the figures
# of these 0.1 us runs within 0.1 mV, while the two windows of a 0.1 us run
# differed by up to 23 mV/us, so the limit sits above that scatter.
MODES = {
    "receive": (-30.0, ""),
    "blank": (0.0, "rxen_rise=1"),
}
MODE_SETTLE_US = 0.04
MODE_WINDOW_US = 0.03
MODE_SETTLED_MV_PER_US = 50.0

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
    f"every MOS device, and a forward bias of at most {FORWARD_V:.1f} V on every source and drain junction "
    "(an nfet's bulk above its source or drain, or a pfet's source or drain above its n-well). The "
    "pfet_01v8 devices are held to the same magnitudes, because no document on this machine rates them "
    "apart.",
    "Reverse junction bias and the bodies of the MIM capacitors and poly resistors to the substrate "
    "are not held to it, because no document on this machine rates them. OUT swings about VDD by "
    "design, so M2's drain and the load resistor's end sit above the supply. M2's drain-source voltage "
    "is rated and checked, while its drain junction's reverse bias and the resistor's body are not.",
)

KINDS = ("vgd", "vgs", "vds")
FORWARD = "fwd"
# Dummies hold drain, gate and source on one net, so they count in the junction figure alone.
GROUPS = ("gsbank", "dbank", "m1", "m2", "blank", "bias")
MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}
CHANNEL = {"n": "nfet", "p": "pfet"}
WITH_ARTICLE = {"n": "an nfet", "p": "a pfet"}
TOP = sim.ROOT / "spice" / "syltune_lna_routed.spice"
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
    polarity: str = "n"


class Expected(NamedTuple):
    group: str
    label: str
    cell: str
    drain: str
    gate: str
    source: str
    polarity: str = "n"
    bulk: str = ""


# Devices

def expected_devices():
    """Each switch bit of both banks, M1, M2 and the blank cell's devices, by their nets in their cell."""
    expected = []
    for group, cell, source in (("gsbank", "syltune_gsbank", "src"), ("dbank", "syltune_dbank", "vssd")):
        gate = "g{}" if group == "gsbank" else "code{}"
        expected += [Expected(group, f"bit {bit}", cell, f"n{bit}", gate.format(bit), source) for bit in range(4)]
    expected += [
        Expected("m1", "M1", "syltune_core", "d1", "gate", "src"),
        Expected("m2", "M2", "syltune_core", "out", "vcas2", "d1"),
        Expected("blank", "switch", "syltune_blank", "nb", "gb", "vss"),
        Expected("blank", "inverter p", "syltune_blank", "rxb", "rxen", "vdd", "p"),
        Expected("blank", "inverter n", "syltune_blank", "rxb", "rxen", "vss"),
        Expected("blank", "pass", "syltune_blank", "vcas2", "rxb", "vcas", "p"),
        Expected("blank", "pull-down", "syltune_blank", "vcas2", "rxb", "vss"),
    ]
    return expected


def mos_fields(fields):
    """Instance name, four terminals, finger count and polarity of a MOS line, or None for any other line."""
    if not fields[0].startswith("x"):
        return None
    positional = [field for field in fields if "=" not in field]
    model = positional[-1]
    if "fet" not in model:
        return None
    if model not in MODELS:
        raise sim.SimulationError(f"{fields[0]} is a {model}, which has no rating here")
    terminals = positional[1:-1]
    if len(terminals) != 4:
        raise sim.SimulationError(f"{fields[0]} has {len(terminals)} terminals, drain, gate, source and bulk expected")
    fingers = 1
    for field in fields:
        if field.startswith(("nf=", "m=")):
            try:
                fingers *= int(float(field.partition("=")[2]))
            except ValueError:
                raise sim.SimulationError(f"{fields[0]}: {field} is not a finger count") from None
    return fields[0], terminals, fingers, MODELS[model]


def devices(cells_text, top_text):
    """Every MOS device of the cells under the top, merged by nets, with the nets named as in the testbench.

    In a cell that holds expected devices, every device must be one of them or a dummy
    (drain, gate and source on one net). The devices of any other cell are measured by instance.
    """
    cells = netlist.subcircuits(cells_text)
    maps = netlist.bench_nets(cells_text, top_text)
    expected = expected_devices()
    watched = {entry.cell for entry in expected}
    for cell in sorted(watched):
        if cell not in cells or cell not in maps:
            raise sim.SimulationError(f"{cell} is missing from the netlist or the top")

    # sort each finger into a device; a dummy or a device of another cell keeps its bulk in its key
    found, order = {}, {}
    for cell in sorted(maps):
        for fields in cells[cell][1]:
            mos = mos_fields(fields)
            if mos is None:
                continue
            instance, (drain, gate, source, bulk), fingers, polarity = mos
            if cell in watched:
                match = [entry for entry in expected if entry.cell == cell and entry.gate == gate
                         and {entry.drain, entry.source} == {drain, source}]
                if len(match) == 1:
                    key = match[0]
                    if polarity != key.polarity:
                        raise sim.SimulationError(f"{cell}: {instance} on {drain} {gate} {source} is "
                                                  f"{WITH_ARTICLE[polarity]}, but {key.group} {key.label} is "
                                                  f"{WITH_ARTICLE[key.polarity]}")
                elif drain == gate == source:
                    key = Expected("dummy", f"{cell.removeprefix('syltune_')} {drain}", cell, drain, gate, source,
                                   polarity, bulk)
                else:
                    raise sim.SimulationError(f"{cell}: {instance} on {drain} {gate} {source} is none of the expected "
                                              "devices and not a dummy")
            else:
                key = Expected(cell.removeprefix("syltune_"), instance[1:].upper(), cell, drain, gate, source,
                               polarity, bulk)
            entry = found.setdefault(key, {"bulks": set(), "fingers": 0, "first": instance})
            entry["bulks"].add(bulk)
            entry["fingers"] += fingers
            order.setdefault(key, len(order))

    # name the nets as the testbench does
    for entry in expected:
        if entry not in found:
            raise sim.SimulationError(f"{entry.cell}: no device on {entry.drain} {entry.gate} {entry.source} "
                                      f"({entry.group} {entry.label})")
    ordered = expected + sorted((key for key in found if key not in expected), key=lambda key: (key.group, order[key]))
    result = []
    for key in ordered:
        entry = found[key]
        if len(entry["bulks"]) != 1:
            raise sim.SimulationError(f"{key.cell}: {key.group} {key.label} has fingers on bulks "
                                      f"{', '.join(sorted(entry['bulks']))}")
        wiring = maps[key.cell]
        result.append(Device(key.group, key.label, wiring.net(key.drain), wiring.net(key.gate), wiring.net(key.source),
                             wiring.net(entry["bulks"].pop()), entry["fingers"], f"{wiring.path}.{entry['first']}",
                             key.polarity))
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


JUNCTIONS = ("source_junction", "drain_junction")


def terminal_voltages(record, device):
    """Gate-drain, gate-source and drain-source voltage, the bulk over source and drain, and each junction's
    forward bias (an nfet's bulk over its source or drain, a pfet's source or drain over its bulk), from a record.
    """
    if device.polarity not in CHANNEL:
        raise measure.MeasurementError(f"{device.group} {device.label}: polarity {device.polarity!r} is neither n nor p")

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
    sense = 1.0 if device.polarity == "n" else -1.0
    return {"vgd": gate - drain, "vgs": gate - source, "vds": drain - source, "vbs": bulk - source, "vbd": bulk - drain,
            "source_junction": sense * (bulk - source), "drain_junction": sense * (bulk - drain)}


def forward_bias(highest_source, highest_drain):
    """Largest forward bias of a device's two junctions; a negative figure means both stay reversed."""
    values = np.array([highest_source, highest_drain], dtype=float)
    if values.shape != (2,) or not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"junction figures {highest_source!r} and {highest_drain!r} are not finite")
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


def tone(point, parts, code, freq, level, board="", name=None, settle_us=SETTLE_US, window_us=WINDOW_US,
         settled_mv_per_us=SETTLED_MV_PER_US):
    """Largest voltages of every device over the settled record of one tone, and the largest drift."""
    nets = " ".join(f"v({net})" for net in nets_of(parts))
    step = 1.0 / (POINTS_PER_CYCLE * freq)
    earlier = settle_us * 1e-6
    start = earlier + window_us * 1e-6
    stop = start + window_us * 1e-6
    name = name or f"tone_code{code}_{tag(level)}"
    amplitude = measure.emf_peak_for_dbm(level)
    body = sim.testbench(code, stimulus=f"VEMF emf 0 dc 0 sin(0 {amplitude:.6e} {freq:.6e})", board=board)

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
                                        for junction in JUNCTIONS))
                value = forward_bias(*(highest(record["time"], waves[junction], start, stop)
                                       for junction in JUNCTIONS))
            else:
                before = largest(record["time"], waves[kind], earlier, start)
                value = largest(record["time"], waves[kind], start, stop)
            figures[device][kind] = value
            moves.append((drift_mv_per_us(before, value, window_us), device, kind))

    # check that the record has settled
    drift, device, kind = max(moves, key=lambda move: move[0])
    sim.progress(f"{name}: largest drift {drift:.2f} mV/us ({device_name(device)} {kind})")
    if drift > settled_mv_per_us:
        raise sim.SimulationError(f"{name}: {device_name(device)} {kind} not settled, "
                                  f"{drift:.2f} mV/us, {settled_mv_per_us:g} allowed")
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
        figures[device][FORWARD] = forward_bias(*(float(voltages[junction]) for junction in JUNCTIONS))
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
        "          the other cells and the routes between the cells from the schematic",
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
            "Every MOS device of the netlist is measured. The fingers of a device are merged by their nets, which "
            "are the nets that the layout labels, because the extraction numbers the instances afresh. A "
            "dummy has its drain, gate and source on one net, so only its junctions can matter."),
        "",
        "The devices, with their nets as the testbench names them:",
        "",
        f"  {'device':<18} {'type':<4} {'fingers':>7}  {'drain':<15} {'gate':<15} {'source':<15} {'bulk':<5} "
        "first extracted",
    ]
    for device in parts:
        lines.append(f"  {device.group + ' ' + device.label:<18} {CHANNEL[device.polarity]:<4} {device.fingers:>7}  "
                     f"{shown(device.drain):<15} {shown(device.gate):<15} {shown(device.source):<15} "
                     f"{shown(device.bulk):<5} {device.first}")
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


class Worst(NamedTuple):
    value: float
    target: float
    device: Device
    kind: str


def mode_worst(results):
    """Largest pair voltage and largest junction forward bias over the tones of a mode.

    results maps each target to its figures (device -> kind -> volts). Each answer names its target,
    its device and its kind; a tie goes to the lower target.
    """
    if not results:
        raise measure.MeasurementError("no tone was measured")
    voltages, forwards = [], []
    for target in sorted(results):
        figures = results[target]
        if not figures:
            raise measure.MeasurementError(f"{target:g} MHz: no device was measured")
        for device, values in figures.items():
            for kind in KINDS + (FORWARD,):
                value = values.get(kind) if isinstance(values, dict) else None
                if not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise measure.MeasurementError(f"{target:g} MHz: {device_name(device)} {kind} is {value!r}, "
                                                   "not a voltage")
        value, device, kind = top(figures)
        voltages.append(Worst(value, target, device, kind))
        forward, junction = top_forward(figures)
        forwards.append(Worst(forward, target, junction, FORWARD))
    return max(voltages, key=lambda entry: entry.value), max(forwards, key=lambda entry: entry.value)


def bench_devices():
    """The run's point and its devices, each reported with its nets."""
    point = sim.Point.from_environment()
    parts = devices(point.netlist.read_text(), TOP.read_text())
    for device in parts:
        sim.progress(f"{device_name(device)}: {CHANNEL[device.polarity]}, {device.fingers} fingers on "
                     f"{device.drain} {device.gate} {device.source} {device.bulk}")
    return point, parts


def mode(name):
    """One tone at each target, at the code picked for it, in receive or in blank; figures against the rating."""
    level, board = MODES[name]
    point, parts = bench_devices()

    # pick the codes; a refusal leaves a target unjudged, so it fails the bench
    picks = picked_codes(point)
    refused = [f"{target} MHz ({result})" for target, result in picks.items() if isinstance(result, trim.TrimError)]
    if refused:
        raise sim.SimulationError(f"the trim procedure refused {', '.join(refused)}")

    # run one tone a target
    results, drifts = {}, []
    for target in TARGETS_MHZ:
        code = picks[target].code
        figures, drift = tone(point, parts, code, target * 1e6, level, board=board,
                              name=f"{name}_{target}mhz_code{code}", settle_us=MODE_SETTLE_US,
                              window_us=MODE_WINDOW_US, settled_mv_per_us=MODE_SETTLED_MV_PER_US)
        results[target] = figures
        drifts.append(drift)
        for group in GROUPS:
            if any(device.group == group for device in parts):
                value, device, kind = max((worst(figures, group, kind) + (kind,) for kind in KINDS),
                                          key=lambda entry: entry[0])
                sim.progress(f"{name} at {target} MHz, code {code}: {group} {value:.4f} V ({device_name(device)} "
                             f"{kind})")
        forward, junction = top_forward(figures)
        sim.progress(f"{name} at {target} MHz, code {code}: forward bias {forward:.4f} V ({device_name(junction)})")

    # print each target's figures, then the mode's worst with the device that sets it
    for target in TARGETS_MHZ:
        print(f"code_{target} = {picks[target].code}")
        print(f"largest_{target}_v = {top(results[target])[0]:.4f}")
        print(f"forward_{target}_v = {top_forward(results[target])[0]:.4f}")
    voltage, forward = mode_worst(results)
    print(f"largest_v = {voltage.value:.4f}")
    print(f"forward_v = {forward.value:.4f}")
    print(f"drift_mv_per_us = {max(drifts):.3f}")
    for label, entry, limit in (("rating", voltage, RATING_V), ("forward bias", forward, FORWARD_V)):
        kind = "" if entry.kind == FORWARD else f" {entry.kind}"
        print(f"{name} {label} {entry.value:.4f} V (at most {limit:g} V), set by {device_name(entry.device)}{kind} "
              f"at {entry.target} MHz, code {picks[entry.target].code}, {level:g} dBm")


def record():
    began = time.monotonic()
    point, parts = bench_devices()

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


def main():
    if len(sys.argv) == 1:
        record()
    elif len(sys.argv) == 2 and sys.argv[1] in MODES:
        mode(sys.argv[1])
    else:
        raise SystemExit(f"usage: device_voltages.py [{' | '.join(MODES)}]")


if __name__ == "__main__":
    main()
