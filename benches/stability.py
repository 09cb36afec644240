"""Stability bench: Rollett K from 10 MHz to 3 GHz at every code, 50 ohm ports."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from syltune import measure, sim  # noqa: E402
from syltune.spicedata import read_wrdata  # noqa: E402

CODES = range(16)
BAND_HZ = (10e6, 3e9)

# port 1 replaces the source at the board input; port 2 sits on OUT at VDD, so it draws no DC through Ld
PORTS = """
.include {root}/spice/syltune_lna.spice
.include {root}/board/syltune_board.spice
VDD vdd 0 {{vdd}}
VP1 in 0 dc 0 ac 1 portnum 1 z0 50
VP2 out 0 dc {{vdd}} ac 0 portnum 2 z0 50
XBRD in rfin src out iref code3 code2 code1 code0 vdd syltune_board code={{code}}
XDUT rfin src out iref code3 code2 code1 code0 vdd 0 syltune_lna
"""


def sparameter_runs(point):
    """S-parameters of every code from 5 MHz to 4 GHz, one deck; returns code -> vectors."""
    control = []
    for code in CODES:
        control += [f"alterparam code={code}", "reset", "sp dec 40 5e6 4e9",
                    f"wrdata code{code}_sp.txt S_1_1 S_1_2 S_2_1 S_2_2", "destroy all"]
    body = ".param code=0\n" + PORTS.format(root=sim.ROOT)
    sim.progress(f"S-parameters of 16 codes at {point.corner}")
    sim.run(point, "stability", sim.deck(point, "stability of all codes", body, "\n".join(control)))
    return {code: read_wrdata(point.folder / f"code{code}_sp.txt") for code in CODES}


def main():
    point = sim.Point.from_environment()
    runs = sparameter_runs(point)

    worst = None
    for code in CODES:
        data = runs[code]
        summary = measure.stability_summary(data["frequency"].real, measure.sparams_from_vectors(data), *BAND_HZ)
        print(f"k_min_code{code} = {summary.k_min:.4f}")
        if worst is None or summary.k_min < worst[1].k_min:
            worst = (code, summary)
    code, summary = worst
    print(f"k_min = {summary.k_min:.4f}")
    print(f"k_min_code = {code}")
    print(f"k_min_freq_mhz = {summary.k_min_freq / 1e6:.2f}")
    print(f"delta_max = {summary.delta_max:.4f}")


if __name__ == "__main__":
    main()
