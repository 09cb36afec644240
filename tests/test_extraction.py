"""Removal of Magic's metal4-over-metal3 term across the MIMs."""

import pytest

from syltune import extraction
from syltune.extraction import ExtractionError, remove_mim_overlap


def capacitors(text):
    """Capacitor name -> (nets, farads) of a netlist, by subcircuit."""
    found, cell = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0][0] in "Cc":
            found[(cell, words[0])] = (words[1], words[2], extraction.spice_number(words[3]))
    return found


def corrected(cases, name, cells=None):
    text = (cases / name).read_text()
    print(f"correcting {name}")
    return capacitors(text), capacitors(remove_mim_overlap(text, cells))


# Known answers

def test_known_answer(cases):
    before, after = corrected(cases, "mim_known.spice", ["mim_core"])
    removed = before[("mim_core", "Cw0")][2] - after[("mim_core", "Cw0")][2]
    print(f"removed between GATE and RFIN: {removed:.6g} F")
    assert after[("mim_core", "Cw0")][2] == pytest.approx(2.4373e-14, rel=1e-6, abs=0)
    assert removed == pytest.approx(30 * 30 * 84.03e-18, rel=1e-6, abs=0)


def test_other_lines_kept(cases):
    text = (cases / "mim_known.spice").read_text()
    lines = text.split("\n")
    changed = [index for index, line in enumerate(remove_mim_overlap(text, ["mim_core"]).split("\n"))
               if line != lines[index]]
    assert [lines[index] for index in changed] == ["Cw0 GATE RFIN 1e-13"]


def test_cell_left_out_is_untouched(cases):
    before, after = corrected(cases, "mim_known.spice", ["mim_core"])
    assert after[("mim_bias", "CW1")] == before[("mim_bias", "CW1")]


def test_dummy_skipped(cases):
    before, after = corrected(cases, "mim_known.spice", ["mim_core"])
    assert after[("mim_core", "Cw1")] == before[("mim_core", "Cw1")]
    assert after[("mim_core", "Cw2")] == before[("mim_core", "Cw2")]


def test_both_orders_of_the_pair(cases):
    _, after = corrected(cases, "mim_orders.spice")
    expected = 7.03533e-15 - 7.7 * 7.7 * 84.03e-18
    print(f"GATE to n0 after: {after[('mim_same', 'Cw0')][2]:.6g} and {after[('mim_swapped', 'Cw0')][2]:.6g} F")
    assert after[("mim_same", "Cw0")][2] == pytest.approx(expected, rel=1e-5, abs=0)
    assert after[("mim_swapped", "Cw0")][2] == pytest.approx(expected, rel=1e-5, abs=0)
    assert after[("mim_same", "Cw1")][2] == 3.13638e-14


def test_two_mims_on_one_pair_add_up(cases):
    _, after = corrected(cases, "mim_two.spice")
    print(f"OUT to n2 after: {after[('mim_two', 'Cw0')][2]:.6g} F")
    assert after[("mim_two", "Cw0")][2] == pytest.approx(20e-15 - 125 * 84.03e-18, rel=1e-5, abs=0)
    assert after[("mim_two", "Cw1")][2] == 4.55927e-14


def test_every_cell_by_default(cases):
    with pytest.raises(ExtractionError, match="mim_bias"):
        remove_mim_overlap((cases / "mim_known.spice").read_text())


def test_magic_cells(cases):
    assert extraction.magic_cells((cases / "mim_known.spice").read_text()) == ["mim_core"]


# Refusals

@pytest.mark.parametrize("name, message", [("mim_missing.spice", "0 parasitic capacitors between n1 and out"),
                                           ("mim_too_little.spice", "less than the MIMs' term"),
                                           ("mim_garbled.spice", "is not a number")])
def test_refusals(cases, name, message):
    with pytest.raises(ExtractionError, match=message) as refused:
        remove_mim_overlap((cases / name).read_text())
    print(f"{name}: {refused.value}")


@pytest.mark.parametrize("line", ["X0 OUT n1 sky130_fd_pr__cap_mim_m3_1 l=8.7",
                                  "X0 OUT n1 sky130_fd_pr__cap_mim_m3_1 l=8.7u w=8.7",
                                  "X0 OUT n1 sky130_fd_pr__cap_mim_m3_1 l=8.7e-6 w=8.7e-6",
                                  "X0 OUT n1 sky130_fd_pr__cap_mim_m3_1 l=8.7 w=8.7 m=2",
                                  "X0 OUT n1 sky130_fd_pr__cap_mim_m3_2 l=8.7 w=8.7",
                                  "X0 OUT n1 VSS sky130_fd_pr__cap_mim_m3_1 l=8.7 w=8.7"])
def test_refuses_mim_lines_it_cannot_read(line):
    text = f".subckt cell OUT n1 VSS\n{line}\nCw0 OUT n1 1e-14\n.ends cell\n"
    with pytest.raises(ExtractionError):
        remove_mim_overlap(text)


def test_refuses_two_parasitics_on_one_pair():
    text = (".subckt cell OUT n1\nX0 OUT n1 sky130_fd_pr__cap_mim_m3_1 l=8.7 w=8.7\n"
            "Cw0 OUT n1 1e-14\nCw1 n1 OUT 1e-14\n.ends cell\n")
    with pytest.raises(ExtractionError, match="2 parasitic capacitors"):
        remove_mim_overlap(text)


def test_refuses_a_cell_not_in_the_netlist(cases):
    with pytest.raises(ExtractionError, match="no .subckt mim_gone"):
        remove_mim_overlap((cases / "mim_two.spice").read_text(), ["mim_gone"])


# Setting

def test_setting():
    assert extraction.mim_setting({}) is None
    assert extraction.mim_setting({"SIGNOFF_MIM": "area_only"}) == "area_only"


@pytest.mark.parametrize("value", ["", "area", "AREA_ONLY", "area_only "])
def test_setting_refuses_other_values(value):
    with pytest.raises(ExtractionError):
        extraction.mim_setting({"SIGNOFF_MIM": value})
