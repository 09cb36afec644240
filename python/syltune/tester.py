"""The production tester's gain sweep, simulated, and the code that the trim procedure picks from it."""

from dataclasses import dataclass

import numpy as np

from syltune import sim, trim
from syltune.spicedata import read_wrdata

TESTER_CODES = (0, 5, 10, 15)
WINDOW_MHZ = trim.WINDOW_MHZ
STEP_MHZ = 0.5

# Tester noise draws
NOISE_DRAWS = 200
NOISE_SEED = 3150285


def gain_sweeps(point, codes, name, tester, start_mhz=WINDOW_MHZ[0], stop_mhz=WINDOW_MHZ[1], step_mhz=STEP_MHZ,
                extra_vectors=()):
    """AC runs of the amplifier at each code; returns code -> vectors from ngspice (frequency in Hz)."""
    ac = sim.ac_line(start_mhz, stop_mhz, step_mhz)
    vectors = " ".join(("v(out)", "v(in)") + tuple(extra_vectors))
    control = []
    for code in codes:
        control += [f"alterparam code={code}", "reset", ac,
                    f"wrdata {name}_code{code}.txt {vectors}"]
    body = ".param code=0\n" + sim.testbench("{code}")
    text = sim.deck(point, f"{name} gain sweep", body, "\n".join(control), tester=tester)
    sim.run(point, name, text)
    return {code: read_wrdata(point.folder / f"{name}_code{code}.txt") for code in codes}


def gain_db(vectors):
    return 20.0 * np.log10(np.abs(vectors["v(out)"]))


def tester_sweep(point):
    """The tester's sweep at 27 C and 1.80 V with the corner's process and passives: code -> (freq_mhz, gain_db)."""
    sim.progress(f"tester sweep at codes {', '.join(map(str, TESTER_CODES))}, 27 C and 1.80 V, {point.corner} process")
    runs = gain_sweeps(point, TESTER_CODES, "tester", tester=True)
    return {code: (vectors["frequency"] / 1e6, gain_db(vectors)) for code, vectors in runs.items()}


def picked_codes(point, targets_mhz):
    """Run the tester's sweep and pick a code per target."""
    sweep = tester_sweep(point)
    picks = {}
    for target in targets_mhz:
        result = trim.pick_code(sweep, target, log=sim.progress)
        sim.progress(f"{target:g} MHz: code {result.code}, predicted peak {result.predicted_peak_mhz:.2f} MHz")
        picks[target] = result
    return picks


# Noisy tester

def noisy_sweeps(sweep, noise_db, draws=NOISE_DRAWS, seed=NOISE_SEED):
    """Copies of a sweep with seeded Gaussian noise of noise_db RMS on every gain sample."""
    if not noise_db >= 0:
        raise ValueError(f"noise of {noise_db} dB RMS is not a level")
    if draws < 1:
        raise ValueError(f"{draws} draws asked for")
    generator = np.random.default_rng(seed)
    codes = sorted(sweep)
    for _ in range(draws):
        noisy = {}
        for code in codes:
            freq, gain = sweep[code]
            gain = np.asarray(gain, dtype=float)
            noisy[code] = (freq, gain + generator.normal(0.0, noise_db, gain.shape))
        yield noisy


@dataclass(frozen=True)
class NoiseStudy:
    """The procedure on seeded noisy copies of one sweep; picks[target] lists each draw's code, None where refused."""

    noise_db: float
    picks: dict
    reasons: dict

    @property
    def draws(self):
        return len(next(iter(self.picks.values())))

    def refused(self, target=None):
        targets = self.picks if target is None else [target]
        return sum(code is None for key in targets for code in self.picks[key])

    def refused_pct(self):
        return 100.0 * self.refused() / (self.draws * len(self.picks))

    def codes(self, target):
        return sorted({code for code in self.picks[target] if code is not None})

    def moved(self, target, reference, by=0):
        """Draws whose pick differs from reference by more than by codes (refusals left out)."""
        return sum(code is not None and abs(code - reference) > by for code in self.picks[target])


def noise_study(sweep, targets_mhz, noise_db=trim.TESTER_NOISE_DB, draws=NOISE_DRAWS, seed=NOISE_SEED):
    picks = {target: [] for target in targets_mhz}
    reasons = {}
    for noisy in noisy_sweeps(sweep, noise_db, draws, seed):
        for target, outcome in trim.pick_codes(noisy, targets_mhz).items():
            if isinstance(outcome, trim.TrimError):
                picks[target].append(None)
                reasons[str(outcome)] = reasons.get(str(outcome), 0) + 1
            else:
                picks[target].append(outcome.code)
    return NoiseStudy(noise_db, picks, reasons)


def worst(values, sense):
    """Code and value of the worst figure over picks: sense 'max' for the largest, 'min' for the least.

    The first code in order wins a tie.
    """
    if sense not in ("max", "min"):
        raise ValueError(f"sense {sense!r} is neither max nor min")
    if not values:
        raise ValueError("no picks to judge")
    chosen = None
    for code, value in values.items():
        if value is None or not np.isfinite(value):
            raise ValueError(f"code {code} has no finite figure ({value})")
        if chosen is None or (value > values[chosen] if sense == "max" else value < values[chosen]):
            chosen = code
    return chosen, values[chosen]
