# Syltune netlist wiring

from typing import NamedTuple

from syltune import sim


def _statements(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines]


def subcircuits(text):
    """Ports and statements of every subcircuit in a netlist, by lower-case name."""
    cells, current = {}, None
    for fields in _statements(text):
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise sim.SimulationError(f"subcircuit {fields[1]} opens inside {current}")
            current = fields[1].lower()
            ports = [field.lower() for field in fields[2:] if "=" not in field and field.lower() != "params:"]
            cells[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise sim.SimulationError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            cells[current][1].append([field.lower() for field in fields])
    if current is not None:
        raise sim.SimulationError(f"subcircuit {current} is not closed")
    return cells


def instances(statements):
    """Instance name, nets and cell of each subcircuit call among a cell's statements."""
    calls = []
    for fields in statements:
        if fields[0].startswith("x"):
            nets = [field for field in fields[1:] if "=" not in field]
            calls.append((fields[0], nets[:-1], nets[-1]))
    return calls


class Wiring(NamedTuple):
    path: str
    pins: dict

    def net(self, name):
        """The testbench's name of one of the cell's nets."""
        name = name.lower()
        return self.pins.get(name, f"{self.path}.{name}")


def bench_nets(cells_text, top_text, top="syltune_lna", dut="xdut", pins=sim.PINS):
    """Where each cell under the top sits in the testbench, and what its pins reach there."""
    cells = subcircuits(cells_text)
    tops = subcircuits(top_text)
    if top not in tops:
        raise sim.SimulationError(f"the top netlist defines no {top}")
    top_ports, top_lines = tops[top]
    bench_pins = pins.split()
    if len(top_ports) != len(bench_pins):
        raise sim.SimulationError(f"{top} has {len(top_ports)} pins, the testbench wires {len(bench_pins)}")
    outside = dict(zip(top_ports, bench_pins))

    def at_top(net):
        return outside.get(net, f"{dut}.{net}")

    maps = {}
    for instance, nets, cell in instances(top_lines):
        if cell not in cells:
            raise sim.SimulationError(f"{instance} is a {cell}, which the cells' netlist does not define")
        ports = cells[cell][0]
        if len(ports) != len(nets):
            raise sim.SimulationError(f"{instance} wires {len(nets)} nets to {cell}, which has {len(ports)} pins")
        maps[cell] = Wiring(f"{dut}.{instance}", {port: at_top(net) for port, net in zip(ports, nets)})
    return maps
