# Syltune Touchstone views

from pathlib import Path
from typing import NamedTuple

import numpy as np
import skrf

from syltune import measure, sim
from syltune.measure import MeasurementError
from syltune.spicedata import read_wrdata

Z0 = measure.Z0
T0 = 290.0
FREQUENCY_UNIT = "MHz"

# largest misfit of a noise factor to the linear two-port's form, relative
FIT_TOLERANCE = 1e-5

# largest difference between a file read back and what was written, relative to the largest |S|
READ_BACK_TOLERANCE = 1e-9


class TouchstoneError(ValueError):
    pass


class Source(NamedTuple):
    resistance: float
    inductance: float
    capacitance: float


# Source impedances for the noise parameters, a noiseless resistor with a
# series inductor and a capacitor across the port. Near 300 MHz they sit at
# 50, 25 and 100 ohm, 50+51j, 25+25j and 30-46j ohm, around the match and on
# both sides of the real axis. 1 pH and 1 fF stand for no element, and enter
# the source admittance like any other value.
SOURCES = (
    Source(50.0, 1e-12, 1e-15),
    Source(25.0, 1e-12, 1e-15),
    Source(100.0, 1e-12, 1e-15),
    Source(50.0, 27e-9, 1e-15),
    Source(25.0, 13e-9, 1e-15),
    Source(100.0, 1e-12, 8e-12),
)


class NoiseParameters(NamedTuple):
    freq: np.ndarray
    nfmin_db: np.ndarray
    gamma_opt: np.ndarray
    rn: np.ndarray


# Noise decks

def source_circuit(termination_dc="{vdd}"):
    """EMF and source network into node in, and a noiseless 50 ohm load on node out held at termination_dc."""
    first = SOURCES[0]
    return f""".param rsrc={first.resistance:g} lsrc={first.inductance:g} csrc={first.capacitance:g}
VEMF emf 0 dc 0 ac 1
RSRC emf srcx {{rsrc}} noisy=0
LSRC srcx in {{lsrc}}
CSRC in 0 {{csrc}}
VTERM term 0 dc {termination_dc}
RTERM out term {Z0:g} noisy=0
"""


def noise_control(label, grid_mhz, settings=()):
    """Control lines for AC and .noise behind every source, after the given alterparam settings."""
    start, stop, step = grid_mhz
    points = sim.grid_points(start, stop, step)
    lines = []
    for index, source in enumerate(SOURCES):
        lines += [*settings,
                  f"alterparam rsrc={source.resistance:g}",
                  f"alterparam lsrc={source.inductance:g}",
                  f"alterparam csrc={source.capacitance:g}",
                  "reset",
                  sim.ac_line(start, stop, step),
                  f"wrdata {label}_source{index}_ac.txt v(out)",
                  f"noise v(out) vemf lin {points} {start:.6f}e6 {stop:.6f}e6 1",
                  "setplot noise1",
                  f"wrdata {label}_source{index}_noise.txt onoise_spectrum",
                  "destroy all"]
    return lines


def source_admittance(source, freq):
    omega = 2.0 * np.pi * np.asarray(freq, dtype=float)
    return 1.0 / (source.resistance + 1j * omega * source.inductance) + 1j * omega * source.capacitance


def noise_factors(folder, label):
    """Frequencies, source admittances and noise factors (linear) of the runs that noise_control wrote."""
    folder = Path(folder)
    freq, admittances, factors = None, [], []
    for index, source in enumerate(SOURCES):
        ac = read_wrdata(folder / f"{label}_source{index}_ac.txt")
        noise = read_wrdata(folder / f"{label}_source{index}_noise.txt")
        for data, name, what in ((ac, "v(out)", "AC"), (noise, "onoise_spectrum", "noise")):
            if name not in data:
                raise TouchstoneError(f"{label}, source {index}: the {what} record holds no {name}")
        here = ac["frequency"].real
        if len(here) != len(noise["frequency"]) or not np.allclose(noise["frequency"], here, rtol=1e-7, atol=0):
            raise TouchstoneError(f"{label}, source {index}: the AC and noise records are on different grids")
        if freq is None:
            freq = here
        elif len(here) != len(freq) or not np.allclose(here, freq, rtol=1e-7, atol=0):
            raise TouchstoneError(f"{label}, source {index}: grid differs from source 0's")

        # The source resistor is noiseless, so its 290 K noise is added here
        nf_db = measure.noise_figure_db(noise["onoise_spectrum"], np.abs(ac["v(out)"]), rs=source.resistance, t0=T0)
        factors.append(10.0 ** (np.asarray(nf_db) / 10.0))
        admittances.append(source_admittance(source, freq))
    return freq, np.array(admittances), np.array(factors)


# Noise parameters

def noise_parameters(freq, admittances, factors, z0=Z0):
    """NFmin, Gamma_opt and Rn at each frequency from noise factors behind several source admittances.

    F = Fmin + Rn/Gs |Ys - Yopt|^2 is linear in A, B, C and D once written as
    F = A + B (Gs + Bs^2/Gs) + C/Gs + D Bs/Gs (R. Q. Lane, "The determination
    of device noise parameters", Proc. IEEE, 1969), which is fitted by least
    squares at each frequency. admittances and factors have one row a source.
    """
    freq = np.asarray(freq, dtype=float)
    admittances = np.asarray(admittances, dtype=complex)
    factors = np.asarray(factors, dtype=float)
    if freq.ndim != 1 or freq.size == 0:
        raise MeasurementError("freq must be a non-empty trace")
    if admittances.ndim != 2 or admittances.shape != factors.shape or admittances.shape[1] != freq.size:
        raise MeasurementError(f"admittances {admittances.shape} and factors {factors.shape} are not one row "
                               f"a source over {freq.size} frequencies")
    if admittances.shape[0] < 4:
        raise MeasurementError(f"{admittances.shape[0]} sources cannot fix four noise parameters")
    if not (np.all(np.isfinite(admittances)) and np.all(np.isfinite(factors)) and np.all(np.isfinite(freq))):
        raise MeasurementError("noise factors, admittances or frequencies hold non-finite values")
    if np.any(factors < 1.0):
        raise MeasurementError(f"noise factor {np.min(factors):.6g} is below 1")
    conductance, susceptance = admittances.real, admittances.imag
    if np.any(conductance <= 0):
        raise MeasurementError("a source conductance is not positive")

    nfmin_db, gamma_opt, rn = [], [], []
    for point in range(freq.size):
        g, b, f = conductance[:, point], susceptance[:, point], factors[:, point]
        basis = np.column_stack([np.ones_like(g), g + b**2 / g, 1.0 / g, b / g])
        (a, resistance, c, d), _, rank, _ = np.linalg.lstsq(basis, f, rcond=None)
        if rank < 4:
            raise MeasurementError(f"{freq[point]:g} Hz: the sources do not fix the noise parameters")

        # Refuse figures that no linear noisy two-port gives
        misfit = np.max(np.abs(basis @ (a, resistance, c, d) - f) / f)
        if misfit > FIT_TOLERANCE:
            raise MeasurementError(f"{freq[point]:g} Hz: noise factors miss the two-port's form by {misfit:.2g}")
        if resistance <= 0:
            raise MeasurementError(f"{freq[point]:g} Hz: Rn = {resistance:.4g} ohm is not positive")
        b_opt = -d / (2.0 * resistance)
        g_squared = c / resistance - b_opt**2
        if g_squared <= 0:
            raise MeasurementError(f"{freq[point]:g} Hz: the optimum source conductance is not real")
        y_opt = np.sqrt(g_squared) + 1j * b_opt
        f_min = a + 2.0 * resistance * y_opt.real
        if f_min < 1.0 - FIT_TOLERANCE:
            raise MeasurementError(f"{freq[point]:g} Hz: Fmin = {f_min:.6g} is below 1")

        nfmin_db.append(10.0 * np.log10(max(f_min, 1.0)))
        gamma_opt.append((1.0 - z0 * y_opt) / (1.0 + z0 * y_opt))
        rn.append(resistance)
    return NoiseParameters(freq, np.array(nfmin_db), np.array(gamma_opt), np.array(rn))


# Files

def network(freq, s, comments="", noise=None):
    """A two-port at 50 ohm from an (N, 2, 2) array, with noise parameters when given."""
    freq = np.asarray(freq, dtype=float)
    s = np.asarray(s)
    if freq.ndim != 1 or freq.size == 0 or s.shape != (freq.size, 2, 2):
        raise MeasurementError(f"s has shape {s.shape}, expected ({freq.size}, 2, 2)")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(s))):
        raise MeasurementError("freq or s holds non-finite values")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasurementError("freq must be positive and strictly increasing")
    frequency = skrf.Frequency.from_f(freq, unit="hz")
    frequency.unit = FREQUENCY_UNIT
    result = skrf.Network(frequency=frequency, s=s, z0=Z0, comments=comments)
    if noise is not None:
        if noise.freq[0] < freq[0] or noise.freq[-1] > freq[-1]:
            raise MeasurementError("the noise grid reaches outside the S-parameter grid")
        noise_frequency = skrf.Frequency.from_f(noise.freq, unit="hz")
        noise_frequency.unit = FREQUENCY_UNIT
        result.set_noise_a(noise_frequency, noise.nfmin_db, noise.gamma_opt, noise.rn)
    return result


def check_rows(path, text):
    """Refuse a two-port file whose rows are not nine numbers, then five after the frequency steps back.

    scikit-rf takes every row after a step back as noise data whatever its width, so a garbled frequency
    would otherwise pass.
    """
    section, previous = "network", None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("!", 1)[0].split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TouchstoneError(f"{path}: line {number} does not parse: {line.strip()!r}") from None
        if section == "network" and previous is not None and values[0] <= previous:
            section = "noise"
        width = 9 if section == "network" else 5
        if len(values) != width:
            raise TouchstoneError(f"{path}: line {number} has {len(values)} numbers, a two-port's {section} row "
                                  f"has {width}")
        previous = values[0]


def read(path):
    """A two-port Touchstone file at 50 ohm; a missing, garbled or other file raises TouchstoneError."""
    path = Path(path)
    if not path.is_file():
        raise TouchstoneError(f"{path}: file not found")
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise TouchstoneError(f"{path}: cannot be read ({error})") from None
    check_rows(path, text)
    try:
        result = skrf.Network(str(path))

    # scikit-rf raises several kinds of error on a file that does not parse
    except Exception as error:
        raise TouchstoneError(f"{path}: not a readable Touchstone file ({type(error).__name__}: {error})") from None
    freq, s = result.f, result.s
    if result.nports != 2:
        raise TouchstoneError(f"{path}: {result.nports} ports, expected 2")
    if freq.size == 0:
        raise TouchstoneError(f"{path}: no frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(s))):
        raise TouchstoneError(f"{path}: non-finite values")
    if np.any(np.diff(freq) <= 0):
        raise TouchstoneError(f"{path}: frequencies are not strictly increasing")
    if not np.allclose(result.z0, Z0, rtol=0, atol=1e-12):
        raise TouchstoneError(f"{path}: reference impedance is not {Z0:g} ohm")
    return result


def write(result, path):
    """Write a two-port as Touchstone v1, magnitude and angle, then read it back and compare."""
    path = Path(path)
    if path.suffix != ".s2p":
        raise TouchstoneError(f"{path}: a two-port file must end in .s2p")
    path.parent.mkdir(parents=True, exist_ok=True)
    result.write_touchstone(str(path), skrf_comment=False, form="ma")

    # read back
    back = read(path)
    scale = np.max(np.abs(result.s))
    if back.f.shape != result.f.shape or not np.allclose(back.f, result.f, rtol=1e-12, atol=0):
        raise TouchstoneError(f"{path}: frequencies read back differ from those written")
    error = np.max(np.abs(back.s - result.s)) / scale
    if error > READ_BACK_TOLERANCE:
        raise TouchstoneError(f"{path}: S-parameters read back differ by {error:.2g} of the largest")
    if result.noisy:
        if not back.noisy or not np.allclose(back.f_noise.f, result.f_noise.f, rtol=1e-12, atol=0):
            raise TouchstoneError(f"{path}: the noise block did not read back")
        written, read_back = noise_of(result), noise_of(back)
        for name in ("nfmin_db", "gamma_opt", "rn"):
            if not np.allclose(getattr(read_back, name), getattr(written, name), rtol=1e-9, atol=1e-12):
                raise TouchstoneError(f"{path}: {name} read back differs from what was written")
    return back


def noise_of(result):
    """The noise parameters of a network on its own noise grid."""
    if not result.noisy:
        raise TouchstoneError("the network has no noise parameters")

    # Resample a copy, because scikit-rf gives noise parameters on the S-parameter grid
    # and fills them with NaN outside the noise grid
    on_grid = result.copy()
    on_grid.resample(result.f_noise)
    return NoiseParameters(on_grid.f, on_grid.nfmin_db, on_grid.g_opt, on_grid.rn)
