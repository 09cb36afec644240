# Syltune route capacitance

from collections import defaultdict

from syltune.extraction import ExtractionError, spice_number
from syltune.netlist import instances, subcircuits

GROUND = "vss"
SMALLEST = 0.05e-15


def capacitors(statements, rename=lambda net: net):
    """Capacitance between each pair of nets, from a cell's capacitor statements."""
    pairs = defaultdict(float)
    for fields in statements:
        if not fields[0].startswith("c"):
            continue
        if len(fields) < 4:
            raise ExtractionError(f"capacitor {fields[0]} has no value")
        first, second = sorted((rename(fields[1]), rename(fields[2])))
        if first != second:
            pairs[first, second] += spice_number(fields[3])
    return pairs


def route_capacitance(top_text, flat_text, leaf_texts, top="syltune_lna"):
    """The routes' capacitance: the flat extraction less every leaf's own.

    Returns (ground, coupling, notes): capacitance of each of the top cell's
    nets to VSS, between pairs of them, and lines on what was lumped or
    clipped. Capacitance from a top net to a net inside a leaf goes to VSS,
    because the top netlist cannot reach the leaf's inner nets.
    """
    tops = subcircuits(top_text)
    if top not in tops:
        raise ExtractionError(f"the top netlist defines no {top}")
    ports, statements = tops[top]
    calls = instances(statements)
    top_nets = set(ports)
    for _, nets, _ in calls:
        top_nets.update(nets)

    flat = subcircuits(flat_text)
    if top not in flat:
        raise ExtractionError(f"the flat extraction defines no {top}")
    total = capacitors(flat[top][1])

    leaves = {}
    for text in leaf_texts:
        leaves.update(subcircuits(text))
    own = defaultdict(float)
    for name, nets, cell in calls:
        if cell not in leaves:
            raise ExtractionError(f"no extraction of {cell} for {name}")
        pins, body = leaves[cell]
        if len(pins) != len(nets):
            raise ExtractionError(f"{name}: {len(nets)} nets for the {len(pins)} pins of {cell}")
        mapping = dict(zip(pins, nets))
        pairs = capacitors(body, lambda net, mapping=mapping, name=name: mapping.get(net, f"{name}_{net}"))
        for pair, value in pairs.items():
            own[pair] += value

    ground, coupling, notes = defaultdict(float), {}, []
    for pair in sorted(set(total) | set(own)):
        value = total.get(pair, 0.0) - own.get(pair, 0.0)
        first, second = pair
        inner = [net for net in pair if net not in top_nets]
        if len(inner) == 2:
            if abs(value) > 1e-15:
                notes.append(f"{first} to {second}: {value * 1e15:+.2f} fF inside a leaf, left out")
            continue
        if inner:
            net = second if first in inner else first
            if net != GROUND:
                ground[net] += value
            continue
        if GROUND in pair:
            ground[second if first == GROUND else first] += value
        elif abs(value) >= SMALLEST:
            coupling[pair] = value
    for pair, value in list(coupling.items()):
        if value < 0:
            notes.append(f"{pair[0]} to {pair[1]}: {value * 1e15:.2f} fF, clipped to zero")
            del coupling[pair]
    for net, value in list(ground.items()):
        if value < 0:
            notes.append(f"{net} to VSS: {value * 1e15:.2f} fF, clipped to zero")
            del ground[net]
    return dict(ground), coupling, notes


def routed_netlist(top_text, ground, coupling, header, top="syltune_lna"):
    """The top netlist with the routes' capacitors before its .ends."""
    spelling = {}
    lines = top_text.splitlines()
    for line in lines:
        for word in line.split():
            spelling.setdefault(word.lower(), word)
    name = lambda net: spelling.get(net, net)
    body = ["* routes to VSS"]
    for index, net in enumerate(sorted(ground)):
        body.append(f"CG{index} {name(net)} VSS {ground[net] * 1e15:.3f}f")
    body.append("* couplings between routes")
    for index, (first, second) in enumerate(sorted(coupling)):
        body.append(f"CC{index} {name(first)} {name(second)} {coupling[first, second] * 1e15:.3f}f")
    out, inside = [], False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == top:
            inside = True
        if inside and words and words[0].lower() == ".ends":
            out.extend(body)
            out.append("")
            inside = False
        out.append(line)
    if inside or len(out) == len(lines):
        raise ExtractionError(f"no closed {top} in the top netlist")
    title = out[0] if out and out[0].startswith("*") else f"* {top}"
    return "\n".join([title, *header, *out[1:]]) + "\n"
