"""Ring-down bench: a SAW sensor's 315 MHz ring-down through the trimmed amplifier."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from syltune import measure, sim, tester  # noqa: E402
from syltune.spicedata import read_wrdata  # noqa: E402

TARGET_MHZ = 315

# one-port SAW resonator, Butterworth-Van Dyke equivalent
SAW_MHZ = 315.0
SAW_Q = 10000.0
MOTIONAL_OHM = 20.0
STATIC_F = 2e-12
MOTIONAL_H = SAW_Q * MOTIONAL_OHM / (2 * math.pi * SAW_MHZ * 1e6)  # 101.05 uH
MOTIONAL_F = 1.0 / (2 * math.pi * SAW_MHZ * 1e6 * SAW_Q * MOTIONAL_OHM)  # 2.526 fF

# 20 uA of motional current gives about 2 mV at the sensor, as in the function bench
START_A = 20e-6
RELEASE_US = 0.5
RECORD_US = 1.0
SKIP_NS = 50.0


def sensor(release):
    """The resonator across the EMF node, with its motional current held until release."""
    return f"""
* motional branch and static capacitance
RM emf saw_m1 {MOTIONAL_OHM:g}
LM saw_m1 saw_m2 {MOTIONAL_H:.6e}
CM saw_m2 0 {MOTIONAL_F:.6e}
C0 emf 0 {STATIC_F:.6e}

* DC return for the sensor node, which only capacitors reach
RDC emf 0 1meg

* motional current, held until release
IHOLD saw_m1 saw_m2 dc {START_A:g} pwl(0 {START_A:g} {release:.6e} {START_A:g} {release + 10e-12:.6e} 0)
"""


def ring_frequency(time, value, start, stop):
    """Mean frequency from the rising zero crossings between start and stop."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside] - np.mean(value[inside])
    rising = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    if len(rising) < 100:
        raise sim.SimulationError(f"the sensor rang only {len(rising)} cycles between {start:g} and {stop:g} s")
    crossings = t[rising] - v[rising] * (t[rising + 1] - t[rising]) / (v[rising + 1] - v[rising])
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def main():
    point = sim.Point.from_environment()
    code = tester.picked_codes(point, [TARGET_MHZ])[TARGET_MHZ].code

    # Hold the motional current with a source across LM, then drop it so that
    # the branch rings down freely. ngspice takes an inductor's initial current
    # only with uic, which would also start the amplifier unbiased.
    release = RELEASE_US * 1e-6
    stop = release + RECORD_US * 1e-6
    step = 1.0 / (64 * SAW_MHZ * 1e6)
    body = sim.testbench(code, stimulus=sensor(release))
    control = f"save v(emf) v(out)\ntran {step:.4e} {stop:.4e} 0 {step:.4e}\nwrdata ring.txt v(emf) v(out)"
    sim.progress(f"ring-down at {point.corner}, code {code}, released at {RELEASE_US:g} us")
    sim.run(point, "ringdown", sim.deck(point, "SAW ring-down at 315 MHz", body, control))
    record = read_wrdata(point.folder / "ring.txt")
    time = record["time"]

    # find the ring frequency, then fit whole cycles of it on both nodes
    freq = ring_frequency(time, record["v(emf)"], release + SKIP_NS * 1e-9, stop)
    cycles = math.floor((stop - release - SKIP_NS * 1e-9) * freq)
    start = stop - cycles / freq
    emf = measure.tone_amplitude(time, record["v(emf)"], freq, start, stop)
    out = measure.tone_amplitude(time, record["v(out)"], freq, start, stop)

    # measure the decay across the window
    quarter = (stop - start) / 4
    first = measure.tone_amplitude(time, record["v(emf)"], freq, start, start + quarter)
    last = measure.tone_amplitude(time, record["v(emf)"], freq, stop - quarter, stop)

    print(f"code = {code}")
    print(f"ring_mhz = {freq / 1e6:.4f}")
    print(f"decay_db = {20.0 * math.log10(first / last):.3f}")
    print(f"emf_mv = {1e3 * emf:.5f}")
    print(f"out_mv = {1e3 * out:.5f}")
    print(f"gain_db = {20.0 * math.log10(out / emf):.4f}")


if __name__ == "__main__":
    main()
