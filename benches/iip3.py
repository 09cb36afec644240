"""IIP3 bench: two tones at 314 and 316 MHz through the trimmed amplifier."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from syltune import measure, sim, tester  # noqa: E402
from syltune.spicedata import read_wrdata  # noqa: E402

TARGET_MHZ = 315
TONES_MHZ = (314.0, 316.0)

# The transient's own error at this step reaches about -100 dBc, so the levels
# keep the IM3 products more than 30 dB above it.
LEVELS_DBM = (-40.0, -35.0)

SETTLE_US = 1.5
RECORD_US = 1.0
SETTLED_PCT_PER_US = 0.2
SLOPE_RANGE = (2.5, 3.5)


def decibels(amplitude):
    return 20.0 * math.log10(amplitude)


def main():
    point = sim.Point.from_environment()
    code = tester.picked_codes(point, [TARGET_MHZ])[TARGET_MHZ].code

    # Run each level as its own deck, both at once from the operating point.
    # The tones' start dies away within 0.25 us, so the record starts at 1.5 us
    # and the 1 us before it serves the settling check. A record of whole
    # periods of the 2 MHz spacing keeps the four fitted tones orthogonal.
    low, high = (freq * 1e6 for freq in TONES_MHZ)
    step = 1.0 / (64 * (2 * high - low))
    start = SETTLE_US * 1e-6
    stop = start + RECORD_US * 1e-6
    stimulus = f"VEMF1 emf emf_mid dc 0 sin(0 {{amp}} {low:.6e})\nVEMF2 emf_mid 0 dc 0 sin(0 {{amp}} {high:.6e})"
    decks = {}
    for index, level in enumerate(LEVELS_DBM):
        body = f".param amp={measure.emf_peak_for_dbm(level):.6e}\n" + sim.testbench(code, stimulus=stimulus)
        control = ["save v(emf) v(out)", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata level{index}.txt v(emf) v(out)"]
        decks[f"iip3_level{index}"] = sim.deck(point, f"two tones at 314 and 316 MHz, {level:g} dBm a tone", body,
                                               "\n".join(control))
    sim.progress(f"two tones at {point.corner}, code {code}, {' and '.join(f'{level:g}' for level in LEVELS_DBM)} dBm a tone")
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = [pool.submit(sim.run, point, name, text) for name, text in decks.items()]
        for run in runs:
            run.result()

    results = []
    for index, level in enumerate(LEVELS_DBM):
        record = read_wrdata(point.folder / f"level{index}.txt")
        time, out = record["time"], record["v(out)"]

        # fit the record, and an equal window just before it
        tones = measure.two_tone(time, out, low, high, start, stop)
        earlier = measure.two_tone(time, out, low, high, start - (stop - start), start)
        source = measure.two_tone(time, record["v(emf)"], low, high, start, stop)

        # check that the bias has settled
        drift = 100.0 * abs(tones.tone1 - earlier.tone1) / tones.tone1 / RECORD_US
        sim.progress(f"{level:g} dBm: fundamental moves {drift:.4f}% per us")
        if drift > SETTLED_PCT_PER_US:
            raise sim.SimulationError(f"{level:g} dBm: output not settled, {drift:.4f}% change per us, "
                                      f"{SETTLED_PCT_PER_US}% allowed")

        # Check that the fit separates the four frequencies. The source holds no
        # IM3, so what the fit finds there is its own floor.
        floor = max(source.im3_lower, source.im3_upper) / min(source.tone1, source.tone2)
        products = min(tones.im3_lower, tones.im3_upper) / max(tones.tone1, tones.tone2)
        sim.progress(f"{level:g} dBm: IM3 {decibels(products):.1f} dBc at the output, fit floor {decibels(floor):.1f} dBc")
        if floor > 0.01 * products:
            raise sim.SimulationError(f"{level:g} dBm: fit floor {decibels(floor):.1f} dBc is within 40 dB of the IM3 products")

        available = measure.available_power_dbm((source.tone1 + source.tone2) / 2)
        iip3 = measure.iip3_dbm(available, [tones.tone1, tones.tone2], [tones.im3_lower, tones.im3_upper])
        results.append((available, tones, iip3))

    # IM3 must rise 3 dB per dB in the intercept's range
    (low_dbm, low_tones, low_iip3), (high_dbm, high_tones, high_iip3) = results
    rise = high_dbm - low_dbm
    slopes = {side: (decibels(getattr(high_tones, side)) - decibels(getattr(low_tones, side))) / rise
              for side in ("im3_lower", "im3_upper")}
    power = [10.0 * math.log10(tones.im3_lower ** 2 + tones.im3_upper ** 2) for _, tones, _ in results]
    slope = (power[1] - power[0]) / rise
    for side, value in slopes.items():
        sim.progress(f"{side} slope {value:.3f} dB/dB")
        if not SLOPE_RANGE[0] <= value <= SLOPE_RANGE[1]:
            raise sim.SimulationError(f"{side} rises {value:.3f} dB/dB, outside {SLOPE_RANGE[0]} to {SLOPE_RANGE[1]}: "
                                      "the levels are not in the intercept's range")

    print(f"code = {code}")
    print(f"p_tone_dbm = {low_dbm:.3f}")
    print(f"out_tone_mv = {1e3 * min(low_tones.tone1, low_tones.tone2):.4f}")
    print(f"out_im3_mv = {1e3 * max(low_tones.im3_lower, low_tones.im3_upper):.5f}")
    print(f"iip3_dbm = {low_iip3:.3f}")
    print(f"p_tone_high_dbm = {high_dbm:.3f}")
    print(f"iip3_high_dbm = {high_iip3:.3f}")
    print(f"im3_slope = {slope:.3f}")


if __name__ == "__main__":
    main()
