# Two-tone intercept on the board

import math
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

from syltune import measure, sim
from syltune.spicedata import read_wrdata

TONES_MHZ = (314.0, 316.0)

# The transient's own error at this step reaches about -100 dBc, so the levels
# keep the IM3 products more than 30 dB above it.
LEVELS_DBM = (-40.0, -35.0)

SETTLE_US = 1.5
RECORD_US = 1.0
SETTLED_PCT_PER_US = 0.2
SLOPE_RANGE = (2.5, 3.5)


class Intercept(NamedTuple):
    available_dbm: float
    tones: object
    iip3_dbm: float


class TwoTone(NamedTuple):
    low: Intercept
    high: Intercept
    slope: float


def decibels(amplitude):
    return 20.0 * math.log10(amplitude)


def run(point, code, model=None, prefix="level", centre_mhz=None):
    """IIP3 from two tones at 314 and 316 MHz at two levels, on the transistors or on the model.

    With centre_mhz, the tones sit as far apart about that frequency instead.

    Each level runs as its own deck, both at once from the operating point. The tones'
    start dies away within 0.25 us, so the record starts at 1.5 us and the 1 us before it
    serves the settling check. A record of whole periods of the 2 MHz spacing keeps the
    four fitted tones orthogonal.
    """
    kind = "transistors" if model is None else "model"
    shift = 0.0 if centre_mhz is None else centre_mhz - sum(TONES_MHZ) / 2
    low, high = ((freq + shift) * 1e6 for freq in TONES_MHZ)
    step = 1.0 / (64 * (2 * high - low))
    start = SETTLE_US * 1e-6
    stop = start + RECORD_US * 1e-6
    stimulus = f"VEMF1 emf emf_mid dc 0 sin(0 {{amp}} {low:.6e})\nVEMF2 emf_mid 0 dc 0 sin(0 {{amp}} {high:.6e})"
    decks = {}
    for index, level in enumerate(LEVELS_DBM):
        body = f".param amp={measure.emf_peak_for_dbm(level):.6e}\n" + sim.testbench(code, stimulus=stimulus, model=model)
        control = ["save v(emf) v(out)", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                   f"wrdata {prefix}{index}.txt v(emf) v(out)"]
        decks[f"{prefix}{index}"] = sim.deck(point, f"two tones at {low / 1e6:g} and {high / 1e6:g} MHz, {level:g} dBm "
                                             f"a tone, {kind}",
                                            body, "\n".join(control), osdi=model is not None)
    sim.progress(f"two tones on the {kind} at {point.corner}, code {code}, "
                 f"{' and '.join(f'{level:g}' for level in LEVELS_DBM)} dBm a tone")
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = [pool.submit(sim.run, point, name, text) for name, text in decks.items()]
        for job in runs:
            job.result()

    results = []
    for index, level in enumerate(LEVELS_DBM):
        record = read_wrdata(point.folder / f"{prefix}{index}.txt")
        time, out = record["time"], record["v(out)"]

        # fit the record, and an equal window just before it
        tones = measure.two_tone(time, out, low, high, start, stop)
        earlier = measure.two_tone(time, out, low, high, start - (stop - start), start)
        source = measure.two_tone(time, record["v(emf)"], low, high, start, stop)

        # check that the bias has settled
        drift = 100.0 * abs(tones.tone1 - earlier.tone1) / tones.tone1 / RECORD_US
        sim.progress(f"{kind}, {level:g} dBm: fundamental moves {drift:.4f}% per us")
        if drift > SETTLED_PCT_PER_US:
            raise sim.SimulationError(f"{kind}, {level:g} dBm: output not settled, {drift:.4f}% change per us, "
                                      f"{SETTLED_PCT_PER_US}% allowed")

        # Check that the fit separates the four frequencies. The source holds no
        # IM3, so what the fit finds there is its own floor.
        floor = max(source.im3_lower, source.im3_upper) / min(source.tone1, source.tone2)
        products = min(tones.im3_lower, tones.im3_upper) / max(tones.tone1, tones.tone2)
        sim.progress(f"{kind}, {level:g} dBm: IM3 {decibels(products):.1f} dBc at the output, "
                     f"fit floor {decibels(floor):.1f} dBc")
        if floor > 0.01 * products:
            raise sim.SimulationError(f"{kind}, {level:g} dBm: fit floor {decibels(floor):.1f} dBc is within 40 dB "
                                      "of the IM3 products")

        available = measure.available_power_dbm((source.tone1 + source.tone2) / 2)
        iip3 = measure.iip3_dbm(available, [tones.tone1, tones.tone2], [tones.im3_lower, tones.im3_upper])
        results.append(Intercept(available, tones, iip3))

    # check that IM3 rises 3 dB per dB in the intercept's range
    lower, upper = results
    rise = upper.available_dbm - lower.available_dbm
    for side in ("im3_lower", "im3_upper"):
        value = (decibels(getattr(upper.tones, side)) - decibels(getattr(lower.tones, side))) / rise
        sim.progress(f"{kind}, {side} slope {value:.3f} dB/dB")
        if not SLOPE_RANGE[0] <= value <= SLOPE_RANGE[1]:
            raise sim.SimulationError(f"{kind}, {side} rises {value:.3f} dB/dB, outside {SLOPE_RANGE[0]} to "
                                      f"{SLOPE_RANGE[1]}: the levels are not in the intercept's range")
    power = [10.0 * math.log10(item.tones.im3_lower ** 2 + item.tones.im3_upper ** 2) for item in results]
    return TwoTone(lower, upper, (power[1] - power[0]) / rise)
