"""Curves bench: datasheet records of gain, noise, match and stability."""

import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path[:0] = [str(BENCHES.parent / "python"), str(BENCHES)]

from stability import BAND_HZ as K_BAND_HZ, DIRECT, sparameter_runs  # noqa: E402
from syltune import measure, sim, tester  # noqa: E402
from syltune.measure import MeasurementError  # noqa: E402
from syltune.spicedata import read_wrdata  # noqa: E402

CODES = range(16)
TARGETS_MHZ = (285, 315, 345)
START_MHZ, STOP_MHZ, STEP_MHZ = 235.0, 400.0, 0.25
NOISE_STEP_MHZ = 1.0
BAND_MHZ = (285.0, 345.0)

# wrdata keeps nine digits, so grids are matched to a relative 1e-7
SLACK = 1e-7


def _vector(data, name, label):
    if name not in data:
        raise MeasurementError(f"{label} holds no {name} vector")
    return data[name]


def _inside(freq, band, label):
    low, high = band
    if not low < high:
        raise MeasurementError(f"band {low:g} to {high:g} is empty")
    if low < freq[0] * (1 - SLACK) or high > freq[-1] * (1 + SLACK):
        raise MeasurementError(f"{label} covers {freq[0]:g} to {freq[-1]:g}, not the band {low:g} to {high:g}")
    return (freq >= low * (1 - SLACK)) & (freq <= high * (1 + SLACK))


def noise_figure_curve(ac, noise):
    """Noise figure at each frequency of a .noise record, with the gain from EMF to OUT of an AC record."""
    ac_freq = np.asarray(_vector(ac, "frequency", "AC record").real)
    noise_freq = np.asarray(_vector(noise, "frequency", "noise record").real)
    onoise = _vector(noise, "onoise_spectrum", "noise record")
    out = _vector(ac, "v(out)", "AC record")

    # find each noise frequency on the AC grid
    index = np.abs(noise_freq[:, None] - ac_freq[None, :]).argmin(axis=1)
    off = np.abs(ac_freq[index] - noise_freq) > SLACK * noise_freq
    if off.any():
        frequency = noise_freq[int(np.argmax(off))]
        raise MeasurementError(f"{frequency:g} Hz of the noise record is not on the AC grid")

    return noise_freq, measure.noise_figure_db(onoise, np.abs(out[index]))


def lowest_in_band(freq, values, band):
    """Least value inside band and the frequency where it falls; the record must cover the band."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.ndim != 1 or freq.shape != values.shape or freq.size < 2:
        raise MeasurementError(f"frequency {freq.shape} and values {values.shape} do not form one trace")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasurementError("trace holds non-finite values")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency is not strictly increasing")
    inside = _inside(freq, band, "trace")
    if not inside.any():
        raise MeasurementError(f"no point between {band[0]:g} and {band[1]:g}")
    index = int(np.argmin(values[inside]))
    return float(values[inside][index]), float(freq[inside][index])


def rollett_k_curve(data, band_hz=K_BAND_HZ):
    """Rollett K inside band_hz from the S_i_j vectors of an .sp record."""
    freq = np.asarray(_vector(data, "frequency", "S-parameter record").real)
    s = measure.sparams_from_vectors(data)
    inside = _inside(freq, band_hz, "S-parameter record")
    return freq[inside], measure.rollett_k(s[inside])


def least(figures):
    """Key and value of the least of a mapping of figures."""
    if not figures:
        raise MeasurementError("no figures to compare")
    value = measure.worst(figures, "min")
    key = next(key for key, figure in figures.items() if figure == value)
    return key, value


def main():
    point = sim.Point.from_environment()
    picks = tester.picked_codes(point, TARGETS_MHZ)
    picked = sorted({picks[target].code for target in TARGETS_MHZ})

    # run AC at every code and noise at the picked ones
    noise_points = sim.grid_points(START_MHZ, STOP_MHZ, NOISE_STEP_MHZ)
    control = []
    for code in CODES:
        control += [f"alterparam code={code}", "reset",
                    sim.ac_line(START_MHZ, STOP_MHZ, STEP_MHZ),
                    f"wrdata code{code}_ac.txt v(out) v(in)"]
        if code in picked:
            control += [f"noise v(out) vemf lin {noise_points} {START_MHZ}e6 {STOP_MHZ}e6",
                        "setplot noise1",
                        f"wrdata code{code}_noise.txt onoise_spectrum"]
        control.append("destroy all")
    body = ".param code=0\n" + sim.testbench("{code}")
    sim.progress(f"AC of 16 codes and noise at codes {', '.join(map(str, picked))}, {point.corner}")
    sim.run(point, "curves", sim.deck(point, "curves of gain and noise", body, "\n".join(control)))

    # run S-parameters at every code
    sparameters = sparameter_runs(point, DIRECT)

    # print picks, noise and match
    band_hz = (BAND_MHZ[0] * 1e6, BAND_MHZ[1] * 1e6)
    for target in TARGETS_MHZ:
        print(f"code_{target} = {picks[target].code}")
    for code in picked:
        ac = read_wrdata(point.folder / f"code{code}_ac.txt")
        noise = read_wrdata(point.folder / f"code{code}_noise.txt")
        freq, nf = noise_figure_curve(ac, noise)
        nf_min, nf_freq = lowest_in_band(freq, nf, band_hz)
        s11 = measure.s11_db(measure.reflection_from_divider(ac["v(in)"]))
        s11_min, s11_freq = lowest_in_band(ac["frequency"], s11, band_hz)
        print(f"nf_min_code{code}_db = {nf_min:.4f}")
        print(f"nf_min_code{code}_mhz = {nf_freq / 1e6:.2f}")
        print(f"s11_min_code{code}_db = {s11_min:.3f}")
        print(f"s11_min_code{code}_mhz = {s11_freq / 1e6:.2f}")

    # print the least peak gain
    peaks = {}
    for code in CODES:
        ac = read_wrdata(point.folder / f"code{code}_ac.txt")
        _, peaks[code] = measure.gain_peak(ac["frequency"] / 1e6, 20 * np.log10(np.abs(ac["v(out)"])))
    code, gain = least(peaks)
    print(f"peak_gain_min_db = {gain:.3f}")
    print(f"peak_gain_min_code = {code}")

    # print the least K
    summaries = {}
    for code in CODES:
        data = sparameters[code]
        summaries[code] = measure.stability_summary(data["frequency"].real, measure.sparams_from_vectors(data),
                                                    *K_BAND_HZ)
        print(f"k_min_code{code} = {summaries[code].k_min:.4f}")
    code, k_min = least({code: summary.k_min for code, summary in summaries.items()})
    print(f"k_min = {k_min:.4f}")
    print(f"k_min_code = {code}")
    print(f"k_min_freq_mhz = {summaries[code].k_min_freq / 1e6:.2f}")


if __name__ == "__main__":
    main()
