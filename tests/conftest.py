# Shared test fixtures

import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"

# Deck name and the files its run must leave behind
DECKS = {
    "rc_ac": ["rc_ac.txt"],
    "rc_noise": ["rc_noise.txt", "rc_noise_gain.txt", "rc_noise_all.txt"],
    "rc_sp": ["rc_sp.txt"],
    "rc_tran": ["rc_tran.txt"],
    "rc_admittance": ["rc_admittance.txt", "rc_admittance_noise.txt"],
}


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def spice_runs(tmp_path_factory):
    """Run every RC deck once in its own folder and return the files written."""
    folder = tmp_path_factory.mktemp("ngspice")
    outputs = {}
    for deck, files in DECKS.items():
        print(f"running ngspice on {deck}.cir")
        try:
            run = subprocess.run(
                ["ngspice", "-b", str(CASES / f"{deck}.cir")],
                cwd=folder,
                capture_output=True,
                text=True,
                timeout=120,
            )
        except FileNotFoundError:
            pytest.fail("ngspice is not installed")
        if run.returncode != 0:
            pytest.fail(f"ngspice failed on {deck}.cir:\n{run.stdout}\n{run.stderr}")
        for name in files:
            path = folder / name
            if not path.is_file():
                pytest.fail(f"ngspice wrote no {name} for {deck}.cir")
            outputs[name] = path
    return outputs
