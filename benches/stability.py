"""Stability bench: Rollett K and |Delta| from 10 MHz to 3 GHz at every code, 50 ohm ports.

With the argument "package", every supply and ground pin sits behind its bond wire.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from syltune import measure, sim  # noqa: E402
from syltune.spicedata import read_wrdata  # noqa: E402

CODES = range(16)
BAND_HZ = (10e6, 3e9)
POINTS_PER_DECADE = 40

# the routed top netlist above the leaf cells that signoff hands over
TOP = f".include {sim.ROOT}/spice/syltune_lna_routed.spice"

# port 1 replaces the source at the board input; port 2 sits on OUT at VDD, so it draws no DC through Ld
PORTS = """
{top}
.include {root}/board/syltune_board.spice
VDD vdd 0 {{vdd}}
VP1 in 0 dc 0 ac 1 portnum 1 z0 50
VP2 out 0 dc {{vdd}} ac 0 portnum 2 z0 50
XBRD in rfin src out iref code3 code2 code1 code0 rxen vdd syltune_board code={{code}} {tolerances}
{dut}
"""

# the die's pins straight on the board, or behind the package's bond wires
DIRECT = "XDUT rfin src out iref code3 code2 code1 code0 rxen vdd 0 0 syltune_lna"
PACKAGE = "XPKG vdd vdd_die vss_die vssd_die syltune_package"
PACKAGE_PINS = "rfin src out iref code3 code2 code1 code0 rxen vdd_die vss_die vssd_die"
PACKAGED = f"{PACKAGE}\nXDUT {PACKAGE_PINS} syltune_lna"


def sparameter_runs(point, dut, osdi=False, name="stability", top=TOP):
    """S-parameters of every code from 10 MHz to 3 GHz, one deck; returns code -> vectors.

    top is the line that defines syltune_lna above the point's netlist, empty where the netlist is the whole macro.
    """
    low, high = BAND_HZ
    control = []
    for code in CODES:
        control += [f"alterparam code={code}", "reset", "unset appendwrite", "set wr_vecnames",
                    f"sp dec {POINTS_PER_DECADE} {low:g} {high:g}",
                    f"wrdata {name}_code{code}_sp.txt S_1_1 S_1_2 S_2_1 S_2_2"]

        # Append the upper edge, because a dec sweep stops at its last point below fstop
        control += ["unset wr_vecnames", "set appendwrite", f"sp lin 1 {high:g} {high:g}",
                    f"wrdata {name}_code{code}_sp.txt S_1_1 S_1_2 S_2_1 S_2_2", "destroy all"]
    body = ".param code=0\n" + PORTS.format(top=top, root=sim.ROOT, tolerances=sim.board_tolerances(), dut=dut)
    sim.progress(f"S-parameters of 16 codes at {point.corner}")
    sim.run(point, name, sim.deck(point, "stability of all codes", body, "\n".join(control), osdi=osdi))
    return {code: read_wrdata(point.folder / f"{name}_code{code}_sp.txt") for code in CODES}


def worst_of(runs):
    """Rollett K and |Delta| of every code, and the worst of them."""
    summaries = {}
    for code in CODES:
        data = runs[code]
        summaries[code] = measure.stability_summary(data["frequency"].real, measure.sparams_from_vectors(data),
                                                    *BAND_HZ)
    return summaries, measure.stability_worst(summaries)


def main():
    mode = sys.argv[1:]
    if mode not in ([], ["package"]):
        raise SystemExit(f"usage: stability.py [package], not {' '.join(mode)}")
    point = sim.Point.from_environment()
    runs = sparameter_runs(point, PACKAGED if mode else DIRECT)

    # summarise every code, then the worst
    summaries, worst = worst_of(runs)
    for code in CODES:
        print(f"k_min_code{code} = {summaries[code].k_min:.4f}")
    print(f"k_min = {worst.k_min:.4f}")
    print(f"k_min_code = {worst.k_min_code}")
    print(f"k_min_freq_mhz = {worst.k_min_freq / 1e6:.2f}")
    print(f"delta_max = {worst.delta_max:.4f}")
    print(f"delta_max_code = {worst.delta_max_code}")
    print(f"delta_max_freq_mhz = {worst.delta_max_freq / 1e6:.2f}")


if __name__ == "__main__":
    main()
