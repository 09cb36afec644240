# Netlist wiring tests

from pathlib import Path

import pytest

from syltune import netlist, sim

TOP = Path(__file__).resolve().parents[1] / "spice" / "syltune_lna.spice"

CELLS = """* two cells
.subckt inner A B params: w=1
X1 a mid sky130_fd_pr__nfet_01v8
+ w=5 l=0.15
R1 mid B 1k
.ends inner
.subckt outer P Q
XI1 P n1 inner
XI2 n1 Q inner
.ends outer
"""

BENCH_TOP = """.subckt outer P Q
XI1 P n1 inner
XI2 n1 Q inner
.ends outer
"""


# Subcircuits

def test_subcircuits_join_continuations_and_lower_names():
    cells = netlist.subcircuits(CELLS)
    print(cells)
    assert sorted(cells) == ["inner", "outer"]
    ports, lines = cells["inner"]
    assert ports == ["a", "b"]
    assert lines[0] == ["x1", "a", "mid", "sky130_fd_pr__nfet_01v8", "w=5", "l=0.15"]
    assert lines[1] == ["r1", "mid", "b", "1k"]
    assert cells["outer"][0] == ["p", "q"]


@pytest.mark.parametrize("text, message", [
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", "opens inside a"),
    (".ends\n", "outside a subcircuit"),
    (".subckt a x\nR1 x 0 1k\n", "a is not closed"),
])
def test_subcircuits_refuse_a_garbled_netlist(text, message):
    with pytest.raises(sim.SimulationError, match=message):
        netlist.subcircuits(text)


def test_unclosed_extraction_is_refused(cases):
    with pytest.raises(sim.SimulationError, match="opens inside"):
        netlist.subcircuits((cases / "device_cells_unclosed.spice").read_text())


# Nets as the testbench names them

def test_bench_nets_of_a_small_top():
    maps = netlist.bench_nets(CELLS, BENCH_TOP, top="outer", dut="xdut", pins="in out")
    print(maps)
    assert maps["inner"].path == "xdut.xi2"
    assert maps["inner"].net("A") == "xdut.n1"
    assert maps["inner"].net("b") == "out"
    assert maps["inner"].net("mid") == "xdut.xi2.mid"


def test_bench_nets_of_the_macro(cases):
    maps = netlist.bench_nets((cases / "device_cells.spice").read_text(), TOP.read_text())
    core = maps["syltune_core"]
    assert core.path == "xdut.xcore"
    assert [core.net(name) for name in ("rfin", "gate", "src", "out", "d1")] == [
        "rfin", "xdut.gate", "src", "out", "xdut.xcore.d1"]
    assert core.net("vcas2") == "xdut.vcas2"
    assert maps["syltune_dbank"].net("vssd") == "0"
    assert maps["syltune_dbank"].net("vhold") == "xdut.vhold"
    assert maps["syltune_gsbank"].net("vhold") == "xdut.vhold"
    blank = maps["syltune_blank"]
    assert blank.path == "xdut.xblank"
    assert [blank.net(name) for name in ("rxen", "vcas", "vcas2", "vdd", "vss", "nb")] == [
        "rxen", "xdut.vcas", "xdut.vcas2", "vdd", "0", "xdut.xblank.nb"]


@pytest.mark.parametrize("top, pins, message", [
    ("* empty\n", "in out", "defines no outer"),
    (BENCH_TOP, "in out spare", "outer has 2 pins, the testbench wires 3"),
    (BENCH_TOP.replace("n1 Q inner", "n1 Q missing"), "in out", "which the cells' netlist does not define"),
    (BENCH_TOP.replace("XI1 P n1 inner", "XI1 P inner"), "in out", "wires 1 nets to inner, which has 2 pins"),
])
def test_bench_nets_refuse_a_garbled_top(top, pins, message):
    with pytest.raises(sim.SimulationError, match=message):
        netlist.bench_nets(CELLS, top, top="outer", pins=pins)
