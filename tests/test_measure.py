# Figure tests

import math

import numpy as np
import pytest

from syltune import measure
from syltune.measure import MeasurementError
from syltune.spicedata import read_wrdata

K = 1.380649e-23


# Noise figure

def divider_noise(rs, rl, t=290.0):
    """Output noise and gain of a noiseless source rs into a noisy load rl."""
    parallel = rs * rl / (rs + rl)
    return math.sqrt(4 * K * t / rl) * parallel, rl / (rs + rl)


def test_noise_figure_of_matched_divider():
    onoise, gain = divider_noise(50.0, 50.0)
    nf = measure.noise_figure_db(onoise, gain)
    print(f"NF of 50 ohm into 50 ohm: {nf:.4f} dB")
    assert nf == pytest.approx(10 * math.log10(2), abs=1e-4)


def test_noise_figure_uses_rs():
    onoise, gain = divider_noise(100.0, 50.0)
    assert measure.noise_figure_db(onoise, gain, rs=100.0) == pytest.approx(
        10 * math.log10(3), abs=1e-4
    )


def test_noise_figure_uses_t0():
    onoise, gain = divider_noise(50.0, 50.0, t=580.0)
    assert measure.noise_figure_db(onoise, gain) == pytest.approx(10 * math.log10(3), abs=1e-4)
    assert measure.noise_figure_db(onoise, gain, t0=580.0) == pytest.approx(3.0103, abs=1e-4)


def test_noise_figure_from_ngspice(spice_runs):
    noise = read_wrdata(spice_runs["rc_noise.txt"])
    ac = read_wrdata(spice_runs["rc_noise_gain.txt"])
    nf = measure.noise_figure_db(noise["onoise_spectrum"], np.abs(ac["v(out)"]))
    print(f"NF from ngspice at 290 K: {nf.min():.4f} to {nf.max():.4f} dB")
    assert nf.shape == noise["frequency"].shape
    assert np.allclose(nf, 10 * math.log10(2), atol=2e-3)


@pytest.mark.parametrize(
    "onoise, gain, fault",
    [
        (None, 0.5, "onoise is missing"),
        ([], [], "onoise is empty"),
        ([1e-9, np.nan], [0.5, 0.5], "onoise holds non-finite"),
        ([1e-9, 1e-9], [0.5], "lengths differ"),
        (1e-9, 0.0, "gain must be positive"),
        (-1e-9, 0.5, "onoise must not be negative"),
        (1e-9, 0.5 + 0.1j, "gain is complex"),
    ],
)
def test_noise_figure_refuses(onoise, gain, fault):
    with pytest.raises(MeasurementError, match=fault):
        measure.noise_figure_db(onoise, gain)


# Reflection

@pytest.mark.parametrize("load, gamma", [(50.0, 0.0), (150.0, 0.5), (50.0 / 3, -0.5), (1e12, 1.0)])
def test_reflection_from_divider(load, gamma):
    v_in = load / (load + 50.0)
    assert measure.reflection_from_divider(v_in) == pytest.approx(gamma, abs=1e-9)
    assert measure.reflection_from_impedance(load) == pytest.approx(gamma, abs=1e-9)


def test_reflection_of_reactive_load():
    z = 30.0 - 45.0j
    emf = 2.0
    gamma = measure.reflection_from_divider(emf * z / (z + 50.0), v_emf=emf)
    assert gamma == pytest.approx((z - 50.0) / (z + 50.0), abs=1e-12)
    assert gamma.imag < 0


def test_s11_db():
    assert measure.s11_db(0.1) == pytest.approx(-20.0)
    assert measure.s11_db(-0.5j) == pytest.approx(-6.0206, abs=1e-4)
    assert np.allclose(measure.s11_db([0.1, 1.0]), [-20.0, 0.0])


@pytest.mark.parametrize(
    "call, fault",
    [
        (lambda: measure.reflection_from_divider(0.5, v_emf=0.0), "v_emf is zero"),
        (lambda: measure.reflection_from_divider(None), "v_in is missing"),
        (lambda: measure.reflection_from_divider([0.5, 0.6], v_emf=[1.0]), "lengths differ"),
        (lambda: measure.reflection_from_impedance(-50.0), "unbounded"),
        (lambda: measure.reflection_from_impedance(50.0, z0=0.0), "z0 must be positive"),
        (lambda: measure.s11_db(0.0), "exactly zero"),
        (lambda: measure.s11_db([np.inf]), "non-finite"),
    ],
)
def test_reflection_refuses(call, fault):
    with pytest.raises(MeasurementError, match=fault):
        call()


# Stability

def textbook_k(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def two_port(s11, s12, s21, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


def test_rollett_k_known_two_ports():
    stable = measure.rollett_k(two_port(0.5, 0.1, 2.0, 0.5))
    unstable = measure.rollett_k(two_port(0.5, 0.1, 5.0, 0.5))
    print(f"K known answers: {stable[0]:.5f}, {unstable[0]:.5f}")
    assert stable[0] == pytest.approx(1.25625, abs=1e-9)
    assert unstable[0] == pytest.approx(0.5625, abs=1e-9)


def test_rollett_k_matches_textbook():
    generator = np.random.default_rng(7)
    s = 0.6 * (generator.normal(size=(50, 2, 2)) + 1j * generator.normal(size=(50, 2, 2)))
    k, _ = textbook_k(s)
    assert np.allclose(measure.rollett_k(s), k, rtol=1e-12)


def test_stability_summary_picks_least_k_in_band():
    # Put the least K outside the band to check that the band is kept
    freq = np.array([1e6, 1e7, 1e8, 1e9, 3e9, 5e9])
    s21 = np.array([5.0, 2.0, 3.0, 2.5, 1.0, 9.0])
    s = np.stack([two_port(0.5, 0.1, gain, 0.5)[0] for gain in s21])
    summary = measure.stability_summary(freq, s, 1e7, 3e9)
    k, delta = textbook_k(s)
    print("stability summary:", summary)
    assert summary.k_min == pytest.approx(k[2], rel=1e-12)
    assert summary.k_min_freq == 1e8
    assert summary.delta_max == pytest.approx(delta[1:5].max(), rel=1e-12)
    assert summary.delta_max_freq == freq[1 + np.argmax(delta[1:5])]

    # Swap the two points of least K
    s_swapped = s.copy()
    s_swapped[[2, 3]] = s[[3, 2]]
    summary = measure.stability_summary(freq, s_swapped, 1e7, 3e9)
    assert summary.k_min_freq == 1e9
    assert summary.k_min == pytest.approx(k[2], rel=1e-12)


def rc_sp_expected(freq):
    """S-parameters of tests/cases/rc_sp.cir from its admittance matrix."""
    w = 2 * np.pi * freq
    rin, cin, rf, gm, rout, cout = 100.0, 2e-12, 1e3, 40e-3, 200.0, 3e-12
    y = np.empty((len(freq), 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / rin + 1j * w * cin + 1 / rf
    y[:, 0, 1] = -1 / rf
    y[:, 1, 0] = -1 / rf - gm
    y[:, 1, 1] = 1 / rout + 1j * w * cout + 1 / rf
    identity = np.eye(2)
    return (identity - 50 * y) @ np.linalg.inv(identity + 50 * y)


def test_sparams_from_ngspice(spice_runs):
    data = read_wrdata(spice_runs["rc_sp.txt"])
    s = measure.sparams_from_vectors(data)
    expected = rc_sp_expected(data["frequency"])
    print(f"S21 at {data['frequency'][0]:g} Hz: {s[0, 1, 0]:.4f}, S12: {s[0, 0, 1]:.4f}")
    assert s.shape == (len(data["frequency"]), 2, 2)
    assert np.allclose(s, expected, atol=1e-6)

    # Cross-check the summary against the textbook formula on edges that are grid points
    summary = measure.stability_summary(data["frequency"], s, 10e6, 1e9)
    band = (data["frequency"] >= 10e6 * (1 - 1e-7)) & (data["frequency"] <= 1e9 * (1 + 1e-7))
    k, delta = textbook_k(s[band])
    assert summary.k_min == pytest.approx(k.min(), rel=1e-9)
    assert summary.k_min_freq == data["frequency"][band][np.argmin(k)]
    assert summary.delta_max == pytest.approx(delta.max(), rel=1e-9)
    assert summary.delta_max_freq == data["frequency"][band][np.argmax(delta)]

    # Refuse 3 GHz, which a dec grid from 1 MHz steps over
    with pytest.raises(MeasurementError, match="not the upper edge"):
        measure.stability_summary(data["frequency"], s, 10e6, 3e9)


def edge_record(freq):
    s = np.stack([two_port(0.5, 0.1, 2.0, 0.5)[0]] * len(freq))
    return np.asarray(freq, dtype=float), s


def test_stability_summary_takes_edges_within_wrdata_digits():
    freq, s = edge_record([1e7 * (1 + 5e-8), 1e8, 1e9, 3e9 * (1 - 5e-8)])
    summary = measure.stability_summary(freq, s, 1e7, 3e9)
    print("summary on edges written to nine digits:", summary)
    assert summary.k_min == pytest.approx(1.25625, abs=1e-9)
    assert summary.delta_max == pytest.approx(0.05, abs=1e-12)


@pytest.mark.parametrize(
    "freq, fault",
    [
        # Edges of the old grid, which ran from 10.57 MHz to 2.978 GHz in the band
        ([5e6, 1.0568e7, 1e9, 2.978e9, 3.155e9], "first point in the band is 10568000 Hz, not the lower edge"),
        ([5e6, 1e7, 1e9, 2.978e9, 3.155e9], r"last point in the band is 2.978e\+09 Hz, not the upper edge"),
        ([1e7 * (1 + 3e-7), 1e9, 3e9], "not covered"),
        ([1e7, 1e9, 3e9 * (1 + 3e-7)], "not the upper edge"),
    ],
)
def test_stability_summary_refuses_missing_edge(freq, fault):
    freq, s = edge_record(freq)
    with pytest.raises(MeasurementError, match=fault):
        measure.stability_summary(freq, s, 1e7, 3e9)


@pytest.mark.parametrize(
    "call, fault",
    [
        (lambda: measure.rollett_k(np.zeros((3, 2))), r"shape \(N, 2, 2\)"),
        (lambda: measure.rollett_k(two_port(0.5, 0.0, 2.0, 0.5)), "S12\\*S21 is zero"),
        (lambda: measure.rollett_k(two_port(np.nan, 0.1, 2.0, 0.5)), "non-finite"),
        (
            lambda: measure.stability_summary([1e6, 2e6], two_port(0.5, 0.1, 2, 0.5), 1e6, 2e6),
            "lengths differ",
        ),
        (
            lambda: measure.stability_summary([1e6], two_port(0.5, 0.1, 2, 0.5), 1e5, 1e6),
            "not covered",
        ),
        (
            lambda: measure.stability_summary([1e6], two_port(0.5, 0.1, 2, 0.5), 1e6, 1e6),
            "is empty",
        ),
        (lambda: measure.sparams_from_vectors({"S_1_1": [0.1j]}), "missing: S_1_2, S_2_1, S_2_2"),
        (
            lambda: measure.sparams_from_vectors(
                {"S_1_1": [0.1j], "S_1_2": [0.1j], "S_2_1": [0.1], "S_2_2": [0.1j]}
            ),
            "S_2_1 is real",
        ),
        (
            lambda: measure.sparams_from_vectors(
                {"S_1_1": [0.1j], "S_1_2": [0.1j], "S_2_1": [1j, 1j], "S_2_2": [0.1j]}
            ),
            "lengths differ",
        ),
    ],
)
def test_stability_refuses(call, fault):
    with pytest.raises(MeasurementError, match=fault):
        call()


# Worst code for stability

def summaries_of(records, freq=(1e7, 1e8, 1e9, 3e9)):
    return {code: measure.stability_summary(freq, np.stack(s), 1e7, 3e9) for code, s in records.items()}


def test_stability_worst_known_two_ports():
    plain = two_port(0.5, 0.1, 2.0, 0.5)[0]
    # K = (1 - 0.25 - 0.25 + 0.25^2) / (2 * 0.5) with Delta = 0.25 - 0.5
    high_gain = two_port(0.5, 0.1, 5.0, 0.5)[0]
    # K = (1 - 0.64 - 0.64 + 0.665^2) / (2 * 0.025) with Delta = -0.64 - 0.025
    mismatched = two_port(0.8, 0.05, 0.5, -0.8)[0]
    summaries = summaries_of({3: [plain, plain, high_gain, plain], 7: [plain, mismatched, plain, plain]})
    worst = measure.stability_worst(summaries)
    print("worst of two known codes:", worst)
    assert worst.k_min_code == 3
    assert worst.k_min == pytest.approx(0.5625, abs=1e-9)
    assert worst.k_min_freq == 1e9
    assert worst.delta_max_code == 7
    assert worst.delta_max == pytest.approx(0.665, abs=1e-9)
    assert worst.delta_max_freq == 1e8
    assert summaries[7].k_min == pytest.approx(1.25625, abs=1e-9)
    assert summaries[3].delta_max == pytest.approx(0.25, abs=1e-9)


def summary(k_min, delta_max, k_min_freq=1e9, delta_max_freq=2e9):
    return measure.StabilitySummary(k_min, k_min_freq, delta_max, delta_max_freq)


@pytest.mark.parametrize("order", ["rising", "falling"])
@pytest.mark.parametrize("swap", [False, True])
def test_stability_worst_both_orders(order, swap):
    # The least K is in the middle and the largest |Delta| at another code
    figures = {2: (1.9, 0.30), 5: (1.2, 0.41), 9: (1.6, 0.52), 11: (2.4, 0.12)}
    if swap:
        figures = dict(zip(figures, reversed(list(figures.values()))))
    codes = sorted(figures, reverse=order == "falling")
    summaries = {
        code: summary(*figures[code], k_min_freq=code * 1e8, delta_max_freq=code * 2e8) for code in codes
    }
    worst = measure.stability_worst(summaries)
    print(f"{order}, swapped {swap}: {worst}")
    k_code, delta_code = (9, 5) if swap else (5, 9)
    assert (worst.k_min_code, worst.k_min, worst.k_min_freq) == (k_code, 1.2, k_code * 1e8)
    assert worst.delta_max_code == delta_code
    assert (worst.delta_max, worst.delta_max_freq) == (0.52, delta_code * 2e8)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_stability_worst_ties_go_to_the_lower_code(order):
    codes = [4, 6, 12, 13] if order == "rising" else [13, 12, 6, 4]
    figures = {4: (1.5, 0.2), 6: (1.1, 0.7), 12: (1.1, 0.4), 13: (1.8, 0.7)}
    worst = measure.stability_worst({code: summary(*figures[code]) for code in codes})
    assert worst.k_min_code == 6
    assert worst.delta_max_code == 6


@pytest.mark.parametrize(
    "summaries, fault",
    [
        (None, "summaries are missing"),
        ({}, "no codes"),
        ([summary(1.2, 0.3)], "must map each code"),
        ({3: summary(np.nan, 0.3)}, "k_min is nan"),
        ({3: summary(1.2, 0.3), 4: summary(1.1, np.inf)}, "code 4: delta_max is inf"),
        ({3: summary(1.2, -0.3)}, "delta_max is negative"),
        ({3: summary(1.2, 0.3, k_min_freq=0.0)}, "frequencies must be positive"),
        ({"3": summary(1.2, 0.3)}, "code '3' is not an integer"),
        ({2.5: summary(1.2, 0.3)}, "code 2.5 is not an integer"),
        ({True: summary(1.2, 0.3)}, "code True is not an integer"),
        ({3: (1.2, 1e9, 0.3)}, "code 3: summary has no k_min"),
        ({3: summary(1.2, 0.3)._replace(delta_max="high")}, "delta_max = 'high' is not a number"),
    ],
)
def test_stability_worst_refuses(summaries, fault):
    with pytest.raises(MeasurementError, match=fault):
        measure.stability_worst(summaries)


# Gain peak

def resonance_db(freq, centre, q=6.0, peak=24.0):
    return peak - 10 * np.log10(1 + q**2 * (freq / centre - centre / freq) ** 2)


@pytest.mark.parametrize("centre", [317.3, 316.7, 251.9, 378.2])
def test_gain_peak_of_resonance(centre):
    freq = np.arange(250.0, 380.1, 1.0)
    peak_freq, peak_gain = measure.gain_peak(freq, resonance_db(freq, centre))
    print(f"resonance at {centre} MHz found at {peak_freq:.4f} MHz, {peak_gain:.4f} dB")
    assert peak_freq == pytest.approx(centre, abs=0.02)
    assert peak_gain == pytest.approx(24.0, abs=0.01)


def test_gain_peak_on_log_axis():
    # A parabola in log frequency is found exactly, which a linear axis would miss
    freq = np.array([100.0, 200.0, 400.0])
    gain = -((np.log(freq) - math.log(250.0)) ** 2)
    peak_freq, peak_gain = measure.gain_peak(freq, gain)
    assert peak_freq == pytest.approx(250.0, rel=1e-12)
    assert peak_gain == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize(
    "freq, gain, fault",
    [
        ([250, 260, 270], [3, 2, 1], "end of the window"),
        ([250, 260, 270], [1, 2, 3], "end of the window"),
        ([250, 260], [1, 2], "at least 3"),
        ([250, 260, 260, 270], [1, 2, 2, 1], "not strictly increasing at point 2"),
        ([270, 260, 250], [1, 2, 1], "not strictly increasing at point 1"),
        ([250, 260, 270, 280], [1, 2, 2, 2], "end of the window"),
        ([250, 260, 270, 280, 290], [1, 2, 2, 2, 1], "reached at 3 samples"),
        ([250, 260, 270, 280, 290], [1, 2, 1, 2, 1], "reached at 2 samples"),
        ([250, 260, 270], [1, np.nan, 1], "non-finite"),
        ([250, 260, 270], [1, 2, 1, 0], "lengths differ"),
        ([0, 260, 270], [1, 2, 1], "positive"),
        (None, [1, 2, 1], "freq is missing"),
    ],
)
def test_gain_peak_refuses(freq, gain, fault):
    with pytest.raises(MeasurementError, match=fault):
        measure.gain_peak(freq, gain)


# Tones

def jittered_time(stop, step, seed=3):
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.0, size=int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def test_tone_amplitude_on_uneven_steps():
    time = jittered_time(100e-9, 50e-12)
    signal = 0.2 + 0.37 * np.cos(2 * np.pi * 315e6 * time + 0.4) + 0.05 * np.sin(
        2 * np.pi * 630e6 * time
    )
    amplitude = measure.tone_amplitude(time, signal, 315e6, 20e-9, 90e-9)
    print(f"tone amplitude 0.37 V found as {amplitude:.5f} V")
    assert amplitude == pytest.approx(0.37, rel=2e-3)


def test_tone_amplitude_from_ngspice(spice_runs):
    data = read_wrdata(spice_runs["rc_tran.txt"])
    source = measure.tone_amplitude(data["time"], data["v(in)"], 1e6, 2e-6, 10e-6)
    output = measure.tone_amplitude(data["time"], data["v(out)"], 1e6, 2e-6, 10e-6)
    expected = 1 / math.sqrt(1 + (2 * math.pi * 1e6 * 1e3 * 100e-12) ** 2)
    print(f"RC output amplitude {output:.5f} V, expected {expected:.5f} V")
    assert source == pytest.approx(1.0, rel=1e-3)
    assert output == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize(
    "start, stop, fault",
    [
        (20e-9, 30e-9, "3.15 cycles"),
        (-1e-9, 50e-9, "outside the record"),
        (20e-9, 150e-9, "outside the record"),
        (50e-9, 20e-9, "is empty"),
    ],
)
def test_tone_amplitude_refuses_window(start, stop, fault):
    time = np.linspace(0, 100e-9, 2001)
    with pytest.raises(MeasurementError, match=fault):
        measure.tone_amplitude(time, np.cos(2 * np.pi * 315e6 * time), 315e6, start, stop)


def test_tone_amplitude_refuses_bad_record():
    time = np.linspace(0, 100e-9, 2001)
    with pytest.raises(MeasurementError, match="not non-decreasing"):
        measure.tone_amplitude(time[::-1], np.zeros_like(time), 315e6, 10e-9, 90e-9)
    with pytest.raises(MeasurementError, match="lengths differ"):
        measure.tone_amplitude(time, np.zeros(10), 315e6, 10e-9, 90e-9)
    with pytest.raises(MeasurementError, match="freq must be a single number"):
        measure.tone_amplitude(time, np.zeros_like(time), [315e6, 316e6], 10e-9, 90e-9)


# Two-tone intercept

def test_emf_for_available_power():
    # 0 dBm into 50 ohm is an EMF of sqrt(8 * 50 * 1 mW) = 0.632 V peak
    assert measure.emf_peak_for_dbm(0.0) == pytest.approx(0.6324555, rel=1e-6)
    assert measure.emf_peak_for_dbm(-40.0, rs=100.0) == pytest.approx(math.sqrt(8 * 100 * 1e-7), rel=1e-9)
    assert measure.available_power_dbm(measure.emf_peak_for_dbm(-37.5)) == pytest.approx(-37.5, abs=1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.emf_peak_for_dbm(float("nan"))
    with pytest.raises(measure.MeasurementError):
        measure.emf_peak_for_dbm(-40.0, rs=0.0)


def test_available_power():
    assert measure.available_power_dbm(1.0) == pytest.approx(10 * math.log10(2.5), abs=1e-9)
    assert measure.available_power_dbm(1.0, rs=100.0) == pytest.approx(
        10 * math.log10(1.25), abs=1e-9
    )
    with pytest.raises(MeasurementError, match="positive"):
        measure.available_power_dbm(0.0)
    with pytest.raises(MeasurementError, match="rs must be positive"):
        measure.available_power_dbm(1.0, rs=-50.0)


def test_iip3_of_cubic():
    a1, a3 = 10.0, -2.0
    intercept = math.sqrt(4 / 3 * abs(a1 / a3))
    tone = intercept / 30
    f1, f2 = 314.5e6, 315.5e6

    # Sample two beat periods on uneven steps near 90 a cycle
    time = jittered_time(2e-6, 1 / (f2 * 60))
    emf = tone * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time))
    output = a1 * emf + a3 * emf**3
    result = measure.two_tone(time, output, f1, f2, 0.0, time[-1])
    print("two-tone amplitudes:", result)
    assert result.tone1 == pytest.approx(a1 * tone + 9 / 4 * a3 * tone**3, rel=1e-4)
    assert result.tone2 == pytest.approx(result.tone1, rel=1e-4)
    assert result.im3_lower == pytest.approx(3 / 4 * abs(a3) * tone**3, rel=1e-2)
    assert result.im3_upper == pytest.approx(result.im3_lower, rel=1e-2)

    iip3 = measure.iip3_dbm(
        measure.available_power_dbm(tone),
        (result.tone1, result.tone2),
        (result.im3_lower, result.im3_upper),
    )
    expected = measure.available_power_dbm(intercept)
    print(f"IIP3 {iip3:.3f} dBm, cubic intercept {expected:.3f} dBm")
    assert iip3 == pytest.approx(expected, abs=0.05)


def test_two_tone_keeps_sides_apart():
    f1, f2 = 100e6, 101e6
    time = np.arange(0, 3e-6, 1 / (f2 * 80))
    signal = (
        np.cos(2 * np.pi * f1 * time)
        + 0.8 * np.cos(2 * np.pi * f2 * time)
        + 0.01 * np.cos(2 * np.pi * (2 * f1 - f2) * time)
        + 0.003 * np.sin(2 * np.pi * (2 * f2 - f1) * time)
    )
    result = measure.two_tone(time, signal, f1, f2, 0.0, time[-1])
    assert result.tone1 == pytest.approx(1.0, rel=1e-5)
    assert result.tone2 == pytest.approx(0.8, rel=1e-5)
    assert result.im3_lower == pytest.approx(0.01, rel=1e-3)
    assert result.im3_upper == pytest.approx(0.003, rel=1e-3)


@pytest.mark.parametrize(
    "fund, im3",
    [((1.0, 1.0), (0.01, 0.02)), ((1.0, 1.0), (0.02, 0.01)), ((1.0, 0.5), (0.01, 0.01)),
     ((0.5, 1.0), (0.01, 0.01))],
)
def test_iip3_takes_worse_side(fund, im3):
    # One side at ratio 100, the other at ratio 50
    iip3 = measure.iip3_dbm(-30.0, fund, im3)
    assert iip3 == pytest.approx(-30.0 + 10 * math.log10(50), abs=1e-9)


def test_iip3_single_side():
    assert measure.iip3_dbm(-30.0, 1.0, 0.01) == pytest.approx(-10.0, abs=1e-9)


@pytest.mark.parametrize(
    "call, fault",
    [
        (lambda: measure.iip3_dbm(-30.0, 1.0, 1.0), "not below the fundamental"),
        (lambda: measure.iip3_dbm(-30.0, (1.0, 1.0), 0.01), "lengths differ"),
        (lambda: measure.iip3_dbm(-30.0, (1.0, 1.0, 1.0), (0.1, 0.1, 0.1)), "one per side"),
        (lambda: measure.iip3_dbm(np.nan, 1.0, 0.01), "non-finite"),
        (lambda: measure.iip3_dbm(-30.0, 1.0, 0.0), "im3 must be positive"),
        (lambda: measure.two_tone([0, 1], [0, 1], 2e6, 1e6, 0, 1), "0 < f1 < f2"),
        (lambda: measure.two_tone([0, 1], [0, 1], 1e6, 3e6, 0, 1), "2f1-f2 is not positive"),
        (
            lambda: measure.two_tone(
                np.linspace(0, 1e-6, 5000), np.zeros(5000), 100e6, 100.5e6, 0, 1e-6
            ),
            "tone spacing",
        ),
    ],
)
def test_intercept_refuses(call, fault):
    with pytest.raises(MeasurementError, match=fault):
        call()


# Worst case

@pytest.mark.parametrize("values", [[3.1, 2.4, 5.0], [5.0, 2.4, 3.1]])
def test_worst_in_either_order(values):
    assert measure.worst(values, "min") == 2.4
    assert measure.worst(values, "max") == 5.0
    assert measure.worst(np.array(values), "min") == 2.4


def test_worst_over_codes():
    assert measure.worst({0: 3.6, 7: 3.9, 15: 3.2}, "max") == 3.9


@pytest.mark.parametrize(
    "values, kind, fault",
    [
        ([], "min", "empty"),
        ([1.0, np.nan], "max", "non-finite"),
        ([1.0, 2.0], "mean", "kind must be"),
        (None, "min", "missing"),
        (3.0, "min", "collection"),
    ],
)
def test_worst_refuses(values, kind, fault):
    with pytest.raises(MeasurementError, match=fault):
        measure.worst(values, kind)


def test_error_is_a_value_error():
    assert issubclass(MeasurementError, ValueError)


# Supply readings

def test_window_average_of_a_ramp():
    time = np.linspace(0.0, 10e-6, 101)
    current = 1e-3 * time / 10e-6
    assert measure.window_average(time, current, 2e-6, 4e-6) == pytest.approx(0.3e-3, rel=1e-9)
    assert measure.window_average(time, current, 5.05e-6, 5.05e-6) == pytest.approx(0.505e-3, rel=1e-9)


def test_window_average_refuses_a_window_outside():
    time = np.linspace(0.0, 10e-6, 101)
    with pytest.raises(measure.MeasurementError, match="outside"):
        measure.window_average(time, time, 9e-6, 11e-6)
