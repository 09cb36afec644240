"""Board tolerances from the corner's environment."""

import pytest

from syltune import sim


def test_board_tolerances_from_environment():
    environment = {"SIGNOFF_LG_TOL": "1.05", "SIGNOFF_LD_TOL": "0.98", "SIGNOFF_IREF_TOL": "0.9"}
    words = sim.board_tolerances(environment)
    print("board words:", words)
    assert words == "lg_tol=1.05 ld_tol=0.98 iref_tol=0.9"


def test_board_tolerances_nominal_when_unset():
    assert sim.board_tolerances({"SIGNOFF_CORNER": "tt_027C_1v80"}) == ""


@pytest.mark.parametrize("value", ["1.05 ld_tol=0.95", "", "nan", "2.0", "0.05", "-1.05"])
def test_board_tolerances_refuse_garbled(value):
    with pytest.raises(sim.SimulationError):
        sim.board_tolerances({"SIGNOFF_LG_TOL": value})


def test_testbench_carries_tolerances(monkeypatch):
    monkeypatch.setenv("SIGNOFF_LD_TOL", "0.95")
    line = next(line for line in sim.testbench(3).splitlines() if line.startswith("XBRD"))
    assert "code=3" in line and "ld_tol=0.95" in line
