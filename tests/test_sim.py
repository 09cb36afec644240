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


# AC grids

@pytest.mark.parametrize("start, stop, step, points", [
    (235.0, 400.0, 0.25, 661),
    (235.0, 400.0, 5.0, 34),
    (250.0, 380.0, 0.5, 261),
    (342.41 - 1.0, 342.41 + 1.0, 0.01, 201),
])
def test_grid_points(start, stop, step, points):
    assert sim.grid_points(start, stop, step) == points


def test_ac_line_spells_the_grid_in_hz():
    line = sim.ac_line(343.41 - 1.0, 343.41 + 1.0, 0.01)
    print(line)
    assert line == "ac lin 201 342.410000e6 344.410000e6"
    assert sim.ac_line(235.0, 400.0, 0.25) == "ac lin 661 235.000000e6 400.000000e6"


@pytest.mark.parametrize("start, stop, step", [
    (400.0, 235.0, 0.25),
    (235.0, 400.0, -0.25),
    (235.0, 400.0, 0.0),
    (235.0, 400.0, 0.4),
    (float("nan"), 400.0, 0.25),
])
def test_grid_refuses_a_garbled_window(start, stop, step):
    with pytest.raises(sim.SimulationError):
        sim.grid_points(start, stop, step)
