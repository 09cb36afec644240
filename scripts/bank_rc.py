# Bank Q on an RC extraction

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from collections import Counter, defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from syltune import sim  # noqa: E402
from syltune.report import progress, prose, stamp, stamp_sentence, table  # noqa: E402

CONFIG = ROOT / "signoff" / "syltune_core.toml"
WORK = ROOT / "build" / "bank_rc"
RECORD = ROOT / "doc" / "records" / "bank_rc.rst"
COMMAND = "make bank-rc"

# bench, cell and title of each bank
BANKS = (("gsbank", "syltune_gsbank", "Gate-source bank"), ("dbank", "syltune_dbank", "Drain bank"))

# nets that each block bench ties to its ground, between which capacitance plays no part
GROUNDED = {"gsbank": ("SRC", "VSS"), "dbank": ("VSS", "VSSD")}
Q_FIGURE = "switched_q"

# Magic names the nodes of a net's resistor network NET.nK and NET.tK
SUBNODE = re.compile(r"^(.+)\.[nt]\d+$")

# resistance of a shorted resistor (ohm)
SHORT = "1e-6"

# every net's capacitance on the RC netlist against the capacitance-only extraction
CAP_TOLERANCE = 0.05
CAP_FLOOR_FF = 1.0

# nets whose resistance alone adds less than this are named together (ohm)
LEAST_OHM = 0.01

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class BankError(RuntimeError):
    pass


# Configuration and decks

def load_config(path=CONFIG):
    """Corners, bench decks, schematic path pattern and row limits of the analog configuration."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BankError(f"{path}: {error}") from None
    corners = [entry["name"] for entry in data.get("corner", [])]
    decks = {entry["name"]: ROOT / entry["deck"] for entry in data.get("bench", []) if "deck" in entry}
    schematic = data.get("library", {}).get("schematic")
    limits = {row["figure"]: (row["name"], row.get("min"), row.get("max")) for row in data.get("spec", [])}
    if not corners:
        raise BankError(f"{path}: no [[corner]] tables")
    if not schematic:
        raise BankError(f"{path}: no [library] schematic")
    for bench, _, _ in BANKS:
        if bench not in decks:
            raise BankError(f"{path}: no deck for bench {bench}")
    return {"corners": corners, "decks": decks, "schematic": schematic, "limits": limits}


def deck_figures(deck):
    """Names that the deck's print lines write, in order."""
    names = []
    for line in Path(deck).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == "print":
            names += words[1:]
    if not names:
        raise BankError(f"{deck}: prints no figures")
    repeated = [name for name, count in Counter(names).items() if count > 1]
    if repeated:
        raise BankError(f"{deck}: prints {', '.join(repeated)} more than once")
    return names


def deck_frequency(deck):
    """The one frequency of the deck's AC analysis, in Hz."""
    found = re.findall(r"(?im)^\s*ac\s+lin\s+1\s+(\S+)\s+(\S+)\s*$", Path(deck).read_text())
    if len(found) != 1:
        raise BankError(f"{deck}: expected one 'ac lin 1 F F' line, found {len(found)}")
    start, stop = (spice_value(word, deck) for word in found[0])
    if start != stop:
        raise BankError(f"{deck}: its AC analysis runs from {start:g} to {stop:g} Hz, not at one frequency")
    return start


def spice_value(word, where):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", word.lower())
    if not found:
        raise BankError(f"{where}: {word!r} is not a number")
    return float(found[1]) * SCALE.get(found[2], 1.0)


def read_figures(log_path, names):
    """Figures that one run printed; an ngspice fault or a missing or garbled figure raises."""
    try:
        log = Path(log_path).read_text()
    except OSError as error:
        raise BankError(f"{log_path}: {error.strerror}") from None
    faults = sim.FAULTS.findall(log)
    if faults:
        raise BankError(f"{log_path}: ngspice reported {faults[0].strip()!r}")
    try:
        return sim.printed(log, names)
    except sim.SimulationError as error:
        raise BankError(f"{log_path}: {error}") from None


# Netlists

def joined(text):
    return re.sub(r"\n\+", " ", text)


def subckt_ports(path, name):
    """Ports of subcircuit name in a SPICE file, from its .subckt line."""
    try:
        text = joined(Path(path).read_text())
    except OSError as error:
        raise BankError(f"{path}: {error.strerror}") from None
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            found.append([word for word in words[2:] if "=" not in word])
    if len(found) != 1:
        raise BankError(f"{path}: {len(found)} .subckt lines for {name}, expected one")
    return found[0]


def port_order(schematic, extracted):
    """The schematic's spelling of each port of the extracted subcircuit, matched by name."""
    names = {port.upper(): port for port in schematic}
    if len(names) != len(schematic):
        raise BankError(f"the schematic names a port twice: {' '.join(schematic)}")
    upper = [port.upper() for port in extracted]
    if len(set(upper)) != len(upper):
        raise BankError(f"the extraction names a port twice: {' '.join(extracted)}")
    missing = [port for port in schematic if port.upper() not in upper]
    extra = [port for port in extracted if port.upper() not in names]
    if missing or extra:
        raise BankError(f"ports differ: schematic {' '.join(schematic)}, extraction {' '.join(extracted)}"
                        f" (not extracted: {' '.join(missing) or 'none'}; not in the schematic: {' '.join(extra) or 'none'})")
    return [names[port] for port in upper]


def net_of(node):
    found = SUBNODE.match(node)
    return (found[1] if found else node).upper()


def drop_coupling_copies(text):
    """The netlist without the copies of the coupling capacitors, and how many capacitors were scaled.

    Magic writes each coupling capacitor of a net with a resistor network twice: once between the two
    nets, and once more inside the net's capacitance to one ground net, which it splits between the net's
    own node and its resistor nodes. On each such net the capacitors to that ground are therefore scaled by
    (T - K) / T, with T their sum and K the sum of the net's coupling capacitors to other nets, so that the
    net keeps its own capacitance to ground and loses the copies (all of it where T is at most K).
    """
    lines = text.splitlines()
    capacitors = []
    ground = {}
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) < 4 or words[0][0] not in "Cc":
            continue
        value = spice_value(words[3], "RC netlist")
        ends = [bool(SUBNODE.match(node)) for node in words[1:3]]
        if ends == [True, True]:
            raise BankError(f"capacitor line {line.strip()!r} joins two resistor nodes")
        capacitors.append((number, words, value, ends))
        if any(ends):
            node, other = words[1:3] if ends[0] else words[2:0:-1]
            net = net_of(node)
            if ground.setdefault(net, net_of(other)) != net_of(other):
                raise BankError(f"net {net} spreads capacitance to both {ground[net]} and {net_of(other)}")

    # Sum each net's capacitance to its ground and its coupling to other nets
    to_ground, coupling = defaultdict(float), defaultdict(float)
    for number, words, value, ends in capacitors:
        first, second = net_of(words[1]), net_of(words[2])
        for net, other in ((first, second), (second, first)):
            if net not in ground:
                continue
            if other == ground[net]:
                to_ground[net] += value
            elif not any(ends):
                coupling[net] += value
    share = {net: max(0.0, 1.0 - coupling[net] / to_ground[net]) for net in ground if to_ground[net] > 0}

    # Scale every capacitor from such a net to its ground
    scaled = 0
    for number, words, value, ends in capacitors:
        first, second = net_of(words[1]), net_of(words[2])
        net = first if ground.get(first) == second else second if ground.get(second) == first else None
        if net is None:
            continue
        scaled += 1
        kept = value * share.get(net, 0.0)
        lines[number] = " ".join([*words[:3], f"{kept:.6g}", *words[4:]]) if kept > 0 else None
    return "\n".join(line for line in lines if line is not None) + "\n", scaled


def net_capacitance(text, where, grounded=()):
    """Capacitance on each net in fF, with a net's resistor nodes taken as the net.

    Capacitors between two of the grounded nets are left out.
    """
    totals = defaultdict(float)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            value = spice_value(words[3], where) * 1e15
            if all(net_of(node) in grounded for node in words[1:3]):
                continue
            for node in words[1:3]:
                totals[net_of(node)] += value
    return dict(totals)


def devices(text):
    """Devices by model, nets and size; a transistor's drain and source are taken in either order."""
    found = Counter()
    for line in joined(text).splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        model, nets = nodes[-1].lower(), [net_of(node) for node in nodes[:-1]]
        if "fet" in model and len(nets) == 4:
            nets[0], nets[2] = sorted((nets[0], nets[2]))
        sizes = tuple(sorted(word.lower() for word in words[1:] if word.lower().split("=")[0] in ("w", "l")))
        found[(model, tuple(nets), sizes)] += 1
    return found


def compare_extractions(rc_text, c_text, cell, grounded=()):
    """Raise unless both extractions hold the same devices and every net the same capacitance."""
    rc_devices, c_devices = devices(rc_text), devices(c_text)
    if rc_devices != c_devices:
        differ = sorted(set(rc_devices) ^ set(c_devices) | {key for key in rc_devices if rc_devices[key] != c_devices[key]})
        raise BankError(f"{cell}: the RC and capacitance-only extractions hold different devices, "
                        f"first {differ[0]} ({rc_devices[differ[0]]} against {c_devices[differ[0]]})")
    rc_caps = net_capacitance(rc_text, f"{cell} RC", grounded)
    c_caps = net_capacitance(c_text, f"{cell} capacitance only", grounded)
    if set(rc_caps) != set(c_caps):
        raise BankError(f"{cell}: nets differ between the extractions: {sorted(set(rc_caps) ^ set(c_caps))}")
    for net, farads in c_caps.items():
        if abs(rc_caps[net] - farads) > max(CAP_TOLERANCE * farads, CAP_FLOOR_FF):
            raise BankError(f"{cell}: net {net} holds {rc_caps[net]:.2f} fF on the RC netlist against "
                            f"{farads:.2f} fF on the capacitance-only one")
    net = max(c_caps, key=lambda name: abs(rc_caps[name] - c_caps[name]))
    return net, rc_caps[net] - c_caps[net], c_caps[net]


def resistor_nets(text):
    """Number of resistors on each net; a resistor that joins two nets raises."""
    counts = Counter()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Rr":
            if len(words) != 4 or net_of(words[1]) != net_of(words[2]):
                raise BankError(f"resistor line {line.strip()!r} does not lie within one net")
            counts[net_of(words[1])] += 1
    return counts


def shorted(text, keep=()):
    """The netlist with every resistor outside the nets keep set to SHORT."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Rr" and net_of(words[1]) not in keep:
            line = " ".join([*words[:3], SHORT])
        lines.append(line)
    return "\n".join(lines) + "\n"


def cells_text(cell, schematic_ports, rc_name, rc_ports, netlist):
    """The RC subcircuit and a wrapper with the schematic's name and port order."""
    order = port_order(schematic_ports, rc_ports)
    return (f"* {cell} on Magic's RC extraction, ports in the schematic's order\n{netlist}\n"
            f".subckt {cell} {' '.join(schematic_ports)}\nXRC {' '.join(order)} {rc_name}\n.ends {cell}\n")


# Runs

def capacitance_only(config, jobs):
    """Both block benches at every corner on signoff's capacitance-only extraction."""
    folder = WORK / "c_only"
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), *[bench for bench, _, _ in BANKS],
               "--corner", ",".join(config["corners"]), "--samples", "0", "-j", str(jobs),
               "--out", str(folder.relative_to(ROOT))]
    progress(" ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (WORK / "c_only.log").write_text(done.stdout + done.stderr)

    # signoff sim exits with 1 on a missed row too; a failed run leaves a log that read_figures refuses
    missed = re.search(r"(?m)^row \S+, missed", done.stdout)
    if done.returncode not in (0, 1) or done.returncode == 1 and not missed:
        raise BankError(f"signoff sim failed (exit {done.returncode}), see {WORK / 'c_only.log'}")
    return folder


def spice_init(folder):
    """signoff's .spiceinit for the runs, which must set the kit's behaviour and one thread."""
    path = folder / "spice" / ".spiceinit"
    try:
        text = path.read_text()
    except OSError as error:
        raise BankError(f"{path}: {error.strerror}") from None
    for line in ("set ngbehavior=hsa", "set num_threads=1"):
        if not re.search(rf"(?m)^\s*{re.escape(line)}\s*$", text):
            raise BankError(f"{path} lacks '{line}'")
    return path


def rc_deck(run_deck, cells):
    """signoff's deck of a run with its cells include swapped for cells."""
    try:
        text = Path(run_deck).read_text()
    except OSError as error:
        raise BankError(f"{run_deck}: {error.strerror}") from None
    text, count = re.subn(r"(?im)^\.include\s+cells\.spice\s*$", f".include {cells}", text)
    if count != 1:
        raise BankError(f"{run_deck}: expected one '.include cells.spice' line, found {count}")
    return text


def run_ngspice(folder, deck, init):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    shutil.copy(init, folder / ".spiceinit")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=1800)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BankError(f"ngspice exited with {done.returncode} on {folder / 'run.sp'}")
    return folder / "run.log"


def parallel(function, items, jobs):
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(function, items))


def series_ohm(q, q_reference, span_ff, frequency):
    """Resistance in series with the switched capacitance that lowers its Q from q_reference to q."""
    return (1 / q - 1 / q_reference) / (2 * math.pi * frequency * span_ff * 1e-15)


# Record

def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"min {low:g}" if low is not None else f"max {high:g}"


def verdict(value, low, high):
    return "met" if (low is None or value >= low) and (high is None or value <= high) else "missed"


def number(name, value):
    return f"{value:.1f}" if name.endswith("_ff") else f"{value:.2f}"


def corner_words(config, bank, extraction, figure, low, high):
    values = {corner: bank[extraction][corner][figure] for corner in config["corners"]}
    missed = [corner for corner, value in values.items() if verdict(value, low, high) == "missed"]
    least = min(values, key=values.get)
    if not missed:
        where = "met at every corner"
    elif len(missed) == len(values):
        where = "missed at every corner"
    else:
        where = f"missed at {', '.join(missed)} and met elsewhere"
    return f"{where} (least {values[least]:.2f} at {least})"


def bank_section(config, bank):
    bench, cell, title = bank["bench"], bank["cell"], bank["title"]
    rows, limited = [], []
    for corner in config["corners"]:
        for name in bank["figures"]:
            c_value, rc_value = bank["c"][corner][name], bank["rc"][corner][name]
            row = config["limits"].get(f"{bench}.{name}")
            if row:
                rows.append((corner, name, number(name, c_value), number(name, rc_value), limit_text(*row[1:]),
                             verdict(c_value, *row[1:]), verdict(rc_value, *row[1:])))
            else:
                rows.append((corner, name, number(name, c_value), number(name, rc_value), "", "", ""))
    for name in bank["figures"]:
        row = config["limits"].get(f"{bench}.{name}")
        if row and name == Q_FIGURE:
            limited.append((row[0], name, row[1], row[2]))

    summary = []
    for row_name, name, low, high in limited:
        summary.append(f"""Against {row_name} ({limit_text(low, high)}), {name} on the capacitance-only extraction
is {corner_words(config, bank, 'c', name, low, high)}, and on the RC extraction it is
{corner_words(config, bank, 'rc', name, low, high)}.""")

    nets = bank["nets"]
    listed = [(net, ohm) for net, ohm in nets["ohm"].items() if ohm >= LEAST_OHM]
    listed.sort(key=lambda item: -item[1])
    small = sorted(net for net, ohm in nets["ohm"].items() if ohm < LEAST_OHM)
    wiring_rows = [("all", sum(nets["count"].values()), f"{nets['q_all']:.2f}", f"{nets['ohm_all']:.2f}")]
    wiring_rows += [(net, nets["count"][net], f"{nets['q'][net]:.2f}", f"{ohm:.2f}") for net, ohm in listed]
    wiring_rows.append(("none", 0, f"{nets['q_none']:.2f}", "0"))
    share = sum(nets["ohm"].values())

    return f"""{title}
{'-' * len(title)}

""" + "\n\n".join([
        prose(f"""The RC extraction of {cell} holds {sum(nets['count'].values())} resistors. Magic's own
netlist has {bank['dropped']} capacitors from a net with resistor nodes to its ground, which are scaled as described above. The largest difference
of a net's capacitance from the capacitance-only extraction is then {bank['cap_worst'][1]:+.1f} fF on
{bank['cap_worst'][0]} ({bank['cap_worst'][2]:.1f} fF). The wrapper connects the extracted ports
({' '.join(bank['rc_ports'])}) to the schematic's ({' '.join(bank['schematic_ports'])}) by name."""),
        table(["corner", "figure", "capacitance only", "RC", "limit", "verdict, capacitance only", "verdict, RC"],
              rows),
        prose(" ".join(summary)),
        prose(f"""The wiring resistance at {nets['corner']}, where the RC extraction gives this bank its least Q,
is shown below. Each line keeps the resistors of one net and shorts all others (line "all" keeps every resistor,
line "none" shorts every one). With every resistor shorted the RC netlist gives Q {nets['q_none']:.2f}, against
{bank['c'][nets['corner']][Q_FIGURE]:.2f} on the capacitance-only extraction."""),
        table(["net", "resistors", Q_FIGURE, "series resistance (ohm)"], wiring_rows),
        prose(f"""Together the bank's wiring puts {nets['ohm_all']:.2f} ohm in series with its switched capacitance
at code 15. The nets' own shares add up to {share:.2f} ohm."""
              + (f" Each of {', '.join(small)} adds less than {LEAST_OHM:g} ohm." if small else "")),
    ])


def write_record(config, banks, made, frequency):
    shares = ", ".join(f"{bank['title'].lower()} {bank['nets']['ohm_all']:.2f} ohm" for bank in banks)
    text = [
        prose(f"This record is generated, so run ``{COMMAND}`` to renew it rather than editing it. "
              f"{stamp_sentence(made)}"),
        prose(f"""The sign-off judges the banks' Q on Magic's capacitance-only extraction, which leaves out the
resistance of the wiring that carries each bank's current: the unit source tracks on metal2, the metal3 trunks and
the metal5 spine over the top plates. Here both block testbenches run again on Magic's resistance and capacitance
extraction of the flattened layout (layout/extract_rc.tcl), at every corner of {CONFIG.relative_to(ROOT)}. Each RC
deck is the deck that ``signoff sim`` wrote for the same bench and corner on the capacitance-only extraction, with
its cells include swapped for the RC netlist. A wrapper subcircuit gives that netlist the schematic's name and port
order, and the ports are matched by name. The sign-off's own extraction stays capacitance only, and this record is
not part of CI."""),
        prose(f"""Note that Magic's resistance extraction writes every coupling capacitance twice, once between
the two nets and once more inside the net's capacitance to ground, which it splits between the net's own node
and its resistor nodes. On each net with resistor nodes the capacitors to that ground are scaled by (T - K) / T
before the runs, with T their sum and K the net's coupling capacitance to other nets, so that the copies go and
the net's own capacitance to ground stays. The script then checks that the RC netlist holds the capacitance-only
extraction's devices and each net's capacitance within {100 * CAP_TOLERANCE:g}% or {CAP_FLOOR_FF:g} fF, leaving out
the capacitance between two nets that the bench grounds (SRC and VSS, or VSS and VSSD). The
resistors are Magic's sheet values with no temperature coefficient, the same at every corner, so the RC figures
understate the wiring's loss when hot and overstate it when cold."""),
        prose(f"""The series resistance in the wiring tables is R = (1/Q - 1/Q0) / (2 pi f C), with f the deck's
{frequency / 1e6:g} MHz, C the span (span_ff) and Q0 the Q with every resistor shorted ({SHORT} ohm), all from the
same bank at the same corner. It is the resistance in series with the switched capacitance at code 15 that gives
the fall in Q ({shares})."""),
    ]
    text += [bank_section(config, bank) for bank in banks]
    title = "Bank Q on an RC extraction"
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(f"{title}\n{'=' * len(title)}\n\n" + "\n\n".join(part.strip() for part in text) + "\n")
    progress(f"wrote {RECORD.relative_to(ROOT)}")


# Steps

def prepare_bank(config, bench, cell, title, c_folder):
    """The bank's RC cells, checked against the capacitance-only extraction."""
    magic_netlist = WORK / f"{cell}_rc.spice"
    if not magic_netlist.is_file():
        raise BankError(f"{magic_netlist} is missing: run layout/extract_rc.tcl {cell} (make bank-rc)")
    rc_name = f"{cell}_rc"
    rc_ports = subckt_ports(magic_netlist, rc_name)
    schematic = ROOT / config["schematic"].replace("{cell}", cell)
    schematic_ports = subckt_ports(schematic, cell)
    port_order(schematic_ports, rc_ports)

    text, dropped = drop_coupling_copies(magic_netlist.read_text())
    c_netlist = c_folder / "netlists" / f"{cell}.spice"
    try:
        c_text = c_netlist.read_text()
    except OSError as error:
        raise BankError(f"{c_netlist}: {error.strerror}") from None
    worst = compare_extractions(text, c_text, cell, GROUNDED[bench])
    counts = resistor_nets(text)
    if not counts:
        raise BankError(f"{magic_netlist}: no resistors")
    net, difference, farads = worst
    progress(f"{cell}: {sum(counts.values())} resistors on {len(counts)} nets, {dropped} capacitors to ground scaled, "
             f"largest capacitance difference {difference:+.2f} fF on {net} ({farads:.1f} fF)")
    deck = config["decks"][bench]
    return {"bench": bench, "cell": cell, "title": title, "text": text, "dropped": dropped, "cap_worst": worst,
            "count": counts, "rc_name": rc_name, "rc_ports": rc_ports, "schematic_ports": schematic_ports,
            "figures": deck_figures(deck), "frequency": deck_frequency(deck)}


def rc_run(bank, corner, folder, netlist, c_folder, init):
    """Figures of the bank's deck at one corner on an RC netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells_rc.spice"
    cells.write_text(cells_text(bank["cell"], bank["schematic_ports"], bank["rc_name"], bank["rc_ports"], netlist))
    deck = rc_deck(c_folder / "spec" / bank["bench"] / corner / "run.sp", cells)
    return read_figures(run_ngspice(folder, deck, init), bank["figures"])


def corner_runs(banks, corners, c_folder, init, jobs):
    """Every bank at every corner on its RC netlist."""
    def one(item):
        bank, corner = item
        figures = rc_run(bank, corner, WORK / "rc" / bank["bench"] / corner, bank["text"], c_folder, init)
        progress(f"{bank['bench']} at {corner} on the RC netlist: {Q_FIGURE} = {figures[Q_FIGURE]:.2f}")
        return figures

    items = [(bank, corner) for bank in banks for corner in corners]
    for (bank, corner), figures in zip(items, parallel(one, items, jobs)):
        bank.setdefault("rc", {})[corner] = figures


def net_runs(banks, corners, c_folder, init, jobs):
    """Each bank's Q with one net's resistors at a time, at the corner of its least Q."""
    def one(item):
        bank, net = item
        keep = () if net == "none" else (net,)
        folder = WORK / "nets" / bank["bench"] / net
        figures = rc_run(bank, bank["least"], folder, shorted(bank["text"], keep), c_folder, init)
        progress(f"{bank['bench']} at {bank['least']} with the resistors of {net}: "
                 f"{Q_FIGURE} = {figures[Q_FIGURE]:.2f}")
        return figures

    items = []
    for bank in banks:
        bank["least"] = min(corners, key=lambda corner: bank["rc"][corner][Q_FIGURE])
        items += [(bank, net) for net in ["none", *sorted(bank["count"])]]
    results = dict(zip([(bank["bench"], net) for bank, net in items], parallel(one, items, jobs)))

    for bank in banks:
        reference = results[(bank["bench"], "none")]
        ohm = lambda q: series_ohm(q, reference[Q_FIGURE], reference["span_ff"], bank["frequency"])
        q = {net: results[(bank["bench"], net)][Q_FIGURE] for net in bank["count"]}
        q_all = bank["rc"][bank["least"]][Q_FIGURE]
        bank["nets"] = {"corner": bank["least"], "count": bank["count"], "q": q, "q_all": q_all,
                        "q_none": reference[Q_FIGURE], "ohm": {net: ohm(value) for net, value in q.items()},
                        "ohm_all": ohm(q_all)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bank_rc.py", description="Both banks' Q on Magic's RC extraction.")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once, one thread each")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        made = stamp(COMMAND)
        config = load_config()
        corners = config["corners"]

        # Run the capacitance-only extraction and prepare the RC cells
        c_folder = capacitance_only(config, arguments.jobs)
        init = spice_init(c_folder)
        banks = [prepare_bank(config, bench, cell, title, c_folder) for bench, cell, title in BANKS]
        for bank in banks:
            bank["c"] = {corner: read_figures(c_folder / "spec" / bank["bench"] / corner / "run.log", bank["figures"])
                         for corner in corners}

        # Simulate the RC netlists
        corner_runs(banks, corners, c_folder, init, arguments.jobs)
        net_runs(banks, corners, c_folder, init, arguments.jobs)

        # Report and write the record
        for bank in banks:
            for extraction in ("c", "rc"):
                for corner in corners:
                    print(f"{bank['bench']} {extraction} {corner} {Q_FIGURE} = {bank[extraction][corner][Q_FIGURE]:.3f}")
            print(f"{bank['bench']} wiring_ohm = {bank['nets']['ohm_all']:.3f}")
        frequencies = {bank["frequency"] for bank in banks}
        if len(frequencies) != 1:
            raise BankError(f"the block decks run at different frequencies: {sorted(frequencies)}")
        write_record(config, banks, made, frequencies.pop())
    except (BankError, sim.SimulationError, subprocess.TimeoutExpired) as error:
        print(f"bank_rc.py: {error}", file=sys.stderr)
        return 1
    progress(f"done in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
