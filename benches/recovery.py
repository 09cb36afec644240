"""Recovery bench: blank under a burst, then receive a small tone."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from syltune import measure, recovery, sim, tester  # noqa: E402
from syltune.spicedata import SpiceDataError, read_wrdata  # noqa: E402

TARGET_MHZ = 315
BURST_DBM = 0.0
TONE_DBM = -50.0
BURST_US = 0.3
RISE_DELAY_NS = 20.0
AFTER_RISE_US = 1.0
POINTS_PER_CYCLE = 64

# The blank supply is read over whole periods of the burst from here to the
# burst's end, and its two halves must agree.
BLANK_START_US = 0.1
BLANK_SETTLED_PCT = 2.0


def stimulus(freq, end):
    """The burst, ended at a zero crossing, with the small tone throughout."""
    burst = measure.emf_peak_for_dbm(BURST_DBM)
    small = measure.emf_peak_for_dbm(TONE_DBM)
    omega = 2 * math.pi * freq
    return (f"BEMF emf 0 v = {burst:.6e}*sin({omega:.9e}*time)*(time < {end:.6e} ? 1 : 0)"
            f" + {small:.6e}*sin({omega:.9e}*time)")


def main():
    point = sim.Point.from_environment()
    code = tester.picked_codes(point, [TARGET_MHZ])[TARGET_MHZ].code

    # end the burst on a whole period, then raise RXEN
    freq = TARGET_MHZ * 1e6
    end = round(BURST_US * 1e-6 * freq) / freq
    rise = end + RISE_DELAY_NS * 1e-9
    stop = rise + AFTER_RISE_US * 1e-6
    step = 1.0 / (POINTS_PER_CYCLE * freq)

    # run blank, burst and recovery in one transient from the operating point
    body = sim.testbench(code, stimulus=stimulus(freq, end), board=f"rxen_rise={rise:.6e}")
    vectors = "v(out) v(rxen) v(vdd) i(vdd)"
    control = f"save {vectors}\ntran {step:.4e} {stop:.4e} 0 {step:.4e}\nwrdata recovery.txt {vectors}"
    sim.progress(f"recovery at {point.corner}, code {code}: {BURST_DBM:g} dBm burst to {end * 1e6:.4f} us, "
                 f"RXEN rising at {rise * 1e6:.4f} us, {TONE_DBM:g} dBm throughout, {stop * 1e6:.4f} us in steps "
                 f"of {step * 1e12:.1f} ps")
    sim.run(point, "recovery", sim.deck(point, "recovery from blank", body, control))
    try:
        record = read_wrdata(point.folder / "recovery.txt")
    except SpiceDataError as error:
        raise sim.SimulationError(str(error)) from None
    for name in vectors.split():
        if name not in record:
            raise sim.SimulationError(f"the record holds no {name}")
    time = record["time"]

    # time from RXEN's rise to the gain within 1 dB of settled
    try:
        seconds, settled = recovery.recovery_time(time, record["v(out)"], record["v(rxen)"], point.vdd, freq)
        rxen_at = recovery.rise_time(time, record["v(rxen)"], point.vdd)
    except recovery.RecoveryError as error:
        raise sim.SimulationError(str(error)) from None
    small = measure.emf_peak_for_dbm(TONE_DBM)
    sim.progress(f"RXEN crosses half the supply at {rxen_at * 1e6:.4f} us; settled output {settled * 1e3:.3f} mV")

    # blank supply, the reference included, over whole periods of the burst
    power = -record["v(vdd)"] * record["i(vdd)"]
    current = -record["i(vdd)"]
    try:
        watts, change = recovery.period_mean(time, power, freq, BLANK_START_US * 1e-6, end)
        amperes, _ = recovery.period_mean(time, current, freq, BLANK_START_US * 1e-6, end)
    except recovery.RecoveryError as error:
        raise sim.SimulationError(str(error)) from None
    sim.progress(f"blank supply {watts * 1e3:.4f} mW from {BLANK_START_US:g} us to {end * 1e6:.4f} us, "
                 f"halves {100 * change:+.3f}% apart")
    if abs(100 * change) > BLANK_SETTLED_PCT:
        raise sim.SimulationError(f"blank supply not settled: halves {100 * change:+.3f}% apart, "
                                  f"{BLANK_SETTLED_PCT:g}% allowed")

    print(f"code = {code}")
    print(f"rise_us = {rxen_at * 1e6:.5f}")
    print(f"out_mv = {settled * 1e3:.5f}")
    print(f"gain_db = {20 * math.log10(settled / small):.4f}")
    print(f"recovery_us = {seconds * 1e6:.5f}")
    print(f"blank_supply_ma = {amperes * 1e3:.5f}")
    print(f"blank_power_mw = {watts * 1e3:.5f}")
    print(f"blank_power_change_pct = {100 * abs(change):.4f}")


if __name__ == "__main__":
    main()
