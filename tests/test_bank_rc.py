# Bank RC record parsing

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import bank_rc  # noqa: E402

FIGURES = ["code0_ff", "step0_ff", "step3_ff", "span_ff", "weight_error_pct", "switched_q"]


def test_deck_figures_and_frequency():
    deck = ROOT / "benches" / "block_dbank.sp"
    print(f"reading {deck.name}")
    assert bank_rc.deck_figures(deck) == FIGURES
    assert bank_rc.deck_frequency(deck) == pytest.approx(345e6)


def test_every_figure_is_read():
    figures = bank_rc.read_figures(CASES / "bank_rc_run.log", FIGURES)
    print(figures)
    assert figures["switched_q"] == pytest.approx(21.756833505)
    assert figures["span_ff"] == pytest.approx(1891.9958906)


# Check that a bad log stops the record
@pytest.mark.parametrize("case, words", [
    ("bank_rc_run_garbled.log", "not a number"),
    ("bank_rc_run_missing.log", "switched_q 0 times"),
    ("bank_rc_run_error.log", "no such vector"),
    ("bank_rc_run_absent.log", "No such file"),
])
def test_bad_log_fails(case, words):
    print(f"reading {case}")
    with pytest.raises(bank_rc.BankError, match=words):
        bank_rc.read_figures(CASES / case, FIGURES)


def test_ports_follow_the_schematic_by_name():
    schematic = bank_rc.subckt_ports(CASES / "bank_rc_schematic.spice", "syltune_dbank")
    extracted = bank_rc.subckt_ports(CASES / "bank_rc_extracted.spice", "syltune_dbank_rc")
    assert schematic[-1] == "VSSD" and extracted[-1] == "VSSD"
    text = bank_rc.cells_text("syltune_dbank", schematic, "syltune_dbank_rc", extracted, "")
    print(text)
    assert ".subckt syltune_dbank OUT CODE3 CODE2 CODE1 CODE0 VDD VSSD\n" in text
    assert "XRC VDD CODE0 CODE1 CODE2 CODE3 OUT VSSD syltune_dbank_rc\n" in text


def test_renamed_ground_on_one_side_fails():
    extracted = bank_rc.subckt_ports(CASES / "bank_rc_extracted.spice", "syltune_dbank_rc")
    schematic = ["OUT", "CODE3", "CODE2", "CODE1", "CODE0", "VDD", "VSS"]
    with pytest.raises(bank_rc.BankError, match="not extracted: VSS; not in the schematic: VSSD"):
        bank_rc.port_order(schematic, extracted)


def test_missing_subcircuit_fails():
    with pytest.raises(bank_rc.BankError, match="0 .subckt lines"):
        bank_rc.subckt_ports(CASES / "bank_rc_schematic.spice", "syltune_gsbank")


def test_spread_coupling_copies_are_dropped():
    # OUT: 49.9 fF to VSSD, 8.6 fF of copies; N0: 16.1 fF to VSSD, 8.6 fF of copies
    text, scaled = bank_rc.drop_coupling_copies((CASES / "bank_rc_extracted.spice").read_text())
    print(f"{scaled} capacitors scaled")
    assert scaled == 4
    assert bank_rc.net_capacitance(text, "case") == pytest.approx({"OUT": 49.9, "VSSD": 48.8, "N0": 16.1}, abs=0.01)
    assert bank_rc.resistor_nets(text) == {"OUT": 2, "VSSD": 1}
    assert "R0 OUT OUT.n0 0.3" in bank_rc.shorted(text, ("OUT",))
    assert f"R2 VSSD.t1 VSSD {bank_rc.SHORT}" in bank_rc.shorted(text, ("OUT",))


def test_own_capacitance_on_resistor_nodes_is_kept():
    # SRC has 17 fF to VSS, 10 fF of them copies of its coupling to GATE: 7 fF
    # stay, spread 8:4:5 over its nodes. GATE's 9 fF to VSS are all copies.
    text, scaled = bank_rc.drop_coupling_copies((CASES / "bank_rc_spread.spice").read_text())
    assert scaled == 4
    totals = bank_rc.net_capacitance(text, "case")
    assert totals["SRC"] == pytest.approx(17.0, abs=0.01)
    assert totals["VSS"] == pytest.approx(7.0, abs=0.01)
    assert totals["GATE"] == pytest.approx(10.0, abs=0.01)
    assert "C1 SRC.n0 VSS 3.29412e-15" in text
    assert "C4" not in text


def test_capacitor_between_resistor_nodes_fails():
    with pytest.raises(bank_rc.BankError, match="joins two resistor nodes"):
        bank_rc.drop_coupling_copies((CASES / "bank_rc_spread_garbled.spice").read_text())


def test_capacitance_between_grounded_nets_is_left_out():
    text, _ = bank_rc.drop_coupling_copies((CASES / "bank_rc_spread.spice").read_text())
    totals = bank_rc.net_capacitance(text, "case", ("SRC", "VSS"))
    assert totals["SRC"] == pytest.approx(10.0, abs=0.01)
    assert "VSS" not in totals
    assert bank_rc.net_capacitance(text, "case", ("VSS", "SRC"))["GATE"] == pytest.approx(10.0, abs=0.01)
