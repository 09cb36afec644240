# Route capacitance tests

import re
from pathlib import Path

import pytest

from syltune.extraction import ExtractionError
from syltune.routes import route_capacitance, routed_netlist

ROOT = Path(__file__).resolve().parents[1]

TOP = """* test top
.subckt top IN OUT VSS
XA IN mid VSS leaf
XB mid OUT VSS leaf
.ends top
"""

LEAF = """* leaf, extracted by Magic
.subckt leaf P Q VSS
C0 P VSS 2f
C1 P Q 1f
C2 Q inner 3f
.ends leaf
"""

FLAT = """* top, extracted by Magic
.subckt top IN OUT VSS
C0 IN VSS 7f
C1 VSS mid 4f
C2 IN mid 1f
C3 mid OUT 1.5f
C4 xa_inner mid 3f
C5 xb_inner OUT 3.5f
C6 IN OUT 0.8f
.ends top
"""


# Differences

def test_route_capacitance_known_answer():
    ground, coupling, notes = route_capacitance(TOP, FLAT, [LEAF], top="top")
    assert ground["in"] == pytest.approx(5e-15)
    assert ground["mid"] == pytest.approx(2e-15)
    assert ground["out"] == pytest.approx(0.5e-15)
    assert coupling == {("in", "out"): pytest.approx(0.8e-15), ("mid", "out"): pytest.approx(0.5e-15)}
    assert notes == []


def test_route_capacitance_ignores_node_order():
    swapped = FLAT.replace("C1 VSS mid 4f", "C1 mid VSS 4f").replace("C6 IN OUT", "C6 OUT IN")
    assert route_capacitance(TOP, swapped, [LEAF], top="top") == route_capacitance(TOP, FLAT, [LEAF], top="top")


def test_route_capacitance_clips_negative():
    thin = FLAT.replace("C0 IN VSS 7f", "C0 IN VSS 1f")
    ground, _, notes = route_capacitance(TOP, thin, [LEAF], top="top")
    assert "in" not in ground
    assert any("clipped" in note and "in to VSS" in note for note in notes)


def test_route_capacitance_needs_every_leaf():
    with pytest.raises(ExtractionError, match="no extraction of leaf"):
        route_capacitance(TOP, FLAT, [], top="top")


def test_route_capacitance_refuses_garbled_value():
    with pytest.raises(ExtractionError):
        route_capacitance(TOP, FLAT.replace("7f", "seven"), [LEAF], top="top")


def test_route_capacitance_needs_the_flat_cell():
    with pytest.raises(ExtractionError, match="flat extraction"):
        route_capacitance(TOP, LEAF, [LEAF], top="top")


# Netlist

def test_routed_netlist_adds_capacitors_before_ends():
    text = routed_netlist(TOP, {"in": 5e-15}, {("in", "out"): 0.8e-15}, ["* generated"], top="top")
    lines = text.splitlines()
    assert lines[1] == "* generated"
    assert "CG0 IN VSS 5.000f" in lines
    assert "CC0 IN OUT 0.800f" in lines
    assert lines.index("CC0 IN OUT 0.800f") < lines.index(".ends top")


def test_committed_routed_netlist_has_the_top_instances():
    def instances(path):
        return [line.split() for line in path.read_text().splitlines() if re.match(r"(?i)^x", line)]

    top = instances(ROOT / "spice" / "syltune_lna.spice")
    routed = instances(ROOT / "spice" / "syltune_lna_routed.spice")
    assert top and routed == top
