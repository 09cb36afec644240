"""The production tester's gain sweep, simulated, and the code that the trim procedure picks from it."""

import numpy as np

from syltune import sim, trim
from syltune.spicedata import read_wrdata

TESTER_CODES = (0, 5, 10, 15)
WINDOW_MHZ = trim.WINDOW_MHZ
STEP_MHZ = 0.5


def gain_sweeps(point, codes, name, tester, start_mhz=WINDOW_MHZ[0], stop_mhz=WINDOW_MHZ[1], step_mhz=STEP_MHZ,
                extra_vectors=()):
    """AC runs of the amplifier at each code; returns code -> vectors from ngspice (frequency in Hz)."""
    points = int(round((stop_mhz - start_mhz) / step_mhz)) + 1
    vectors = " ".join(("v(out)", "v(in)") + tuple(extra_vectors))
    control = []
    for code in codes:
        control += [f"alterparam code={code}", "reset", f"ac lin {points} {start_mhz}e6 {stop_mhz}e6",
                    f"wrdata {name}_code{code}.txt {vectors}"]
    body = ".param code=0\n" + sim.testbench("{code}")
    text = sim.deck(point, f"{name} gain sweep", body, "\n".join(control), tester=tester)
    sim.run(point, name, text)
    return {code: read_wrdata(point.folder / f"{name}_code{code}.txt") for code in codes}


def gain_db(vectors):
    return 20.0 * np.log10(np.abs(vectors["v(out)"]))


def picked_codes(point, targets_mhz):
    """Run the tester's sweep at 27 C and 1.80 V with the corner's process and passives, and pick a code per target."""
    sim.progress(f"tester sweep at codes {', '.join(map(str, TESTER_CODES))}, 27 C and 1.80 V, {point.corner} process")
    runs = gain_sweeps(point, TESTER_CODES, "tester", tester=True)
    sweep = {code: (vectors["frequency"] / 1e6, gain_db(vectors)) for code, vectors in runs.items()}
    picks = {}
    for target in targets_mhz:
        result = trim.pick_code(sweep, target, log=sim.progress)
        sim.progress(f"{target:g} MHz: code {result.code}, predicted peak {result.predicted_peak_mhz:.2f} MHz")
        picks[target] = result
    return picks
