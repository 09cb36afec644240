"""Function bench: a 315 MHz tone through the trimmed amplifier."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from syltune import measure, sim, tester  # noqa: E402
from syltune.spicedata import read_wrdata  # noqa: E402

TARGET_MHZ = 315
AVAILABLE_DBM = -50.0
STOP_US = 2.0
WINDOW_CYCLES = 63
SETTLED_PCT_PER_US = 0.2


def main():
    point = sim.Point.from_environment()
    code = tester.picked_codes(point, [TARGET_MHZ])[TARGET_MHZ].code

    # run the tone at the picked code
    freq = TARGET_MHZ * 1e6
    amplitude = measure.emf_peak_for_dbm(AVAILABLE_DBM)
    step = 1.0 / (64 * freq)
    stop = STOP_US * 1e-6
    body = sim.testbench(code, stimulus=f"VEMF emf 0 dc 0 sin(0 {amplitude:.6e} {freq:.6e})")
    control = f"save v(emf) v(out)\ntran {step:.4e} {stop:.4e} 0 {step:.4e}\nwrdata tone.txt v(emf) v(out)"
    sim.progress(f"tone at {point.corner}, code {code}, {AVAILABLE_DBM:g} dBm, {STOP_US:g} us")
    sim.run(point, "function", sim.deck(point, "function at 315 MHz", body, control))
    record = read_wrdata(point.folder / "tone.txt")
    time = record["time"]

    # fit the last whole cycles, and the same span 1 us before
    span = WINDOW_CYCLES / freq
    windows = [(stop - 1e-6 - span, stop - 1e-6), (stop - span, stop)]
    outputs = [measure.tone_amplitude(time, record["v(out)"], freq, start, end) for start, end in windows]
    emf = measure.tone_amplitude(time, record["v(emf)"], freq, *windows[-1])

    # check that the bias has settled
    drift = 100.0 * abs(outputs[1] - outputs[0]) / outputs[1]
    sim.progress(f"output amplitude moves {drift:.4f}% per us")
    if drift > SETTLED_PCT_PER_US:
        raise sim.SimulationError(f"output not settled: {drift:.4f}% change per us, {SETTLED_PCT_PER_US}% allowed")

    print(f"code = {code}")
    print(f"emf_mv = {1e3 * emf:.5f}")
    print(f"out_mv = {1e3 * outputs[1]:.5f}")
    print(f"gain_db = {20.0 * math.log10(outputs[1] / emf):.4f}")


if __name__ == "__main__":
    main()
