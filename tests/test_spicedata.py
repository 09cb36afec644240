# wrdata reader tests

import numpy as np
import pytest

from syltune.spicedata import SpiceDataError, read_wrdata


# Real ngspice records

def test_ac_record(spice_runs):
    data = read_wrdata(spice_runs["rc_ac.txt"])
    print("AC vectors:", list(data))
    assert list(data) == ["frequency", "v(out)", "vdb_out", "v(out) * 2"]

    freq = data["frequency"]
    assert len(freq) == 41 and freq[0] == 1e3 and freq[-1] == pytest.approx(1e7)
    assert np.isrealobj(freq)

    # Compare with the RC pole, sign of the imaginary part included
    expected = 1.0 / (1.0 + 2j * np.pi * freq * 1e3 * 1e-9)
    assert np.iscomplexobj(data["v(out)"])
    assert np.allclose(data["v(out)"], expected, rtol=1e-6, atol=1e-9)

    # Check the real vector and the name with spaces
    assert np.isrealobj(data["vdb_out"])
    assert np.allclose(data["vdb_out"], 20 * np.log10(np.abs(expected)), atol=1e-5)
    assert np.allclose(data["v(out) * 2"], 2 * data["v(out)"], rtol=1e-7)


def test_noise_record(spice_runs):
    noise = read_wrdata(spice_runs["rc_noise.txt"])
    gain = read_wrdata(spice_runs["rc_noise_gain.txt"])
    assert list(noise) == ["frequency", "onoise_spectrum"]
    assert np.isrealobj(noise["onoise_spectrum"])
    assert np.all(noise["onoise_spectrum"] > 0)
    assert np.array_equal(noise["frequency"], gain["frequency"])
    assert np.iscomplexobj(gain["v(out)"])


def test_noise_record_with_every_vector(spice_runs):
    # 'wrdata FILE all' writes the scale twice; its copy is dropped
    data = read_wrdata(spice_runs["rc_noise_all.txt"])
    assert list(data).count("frequency") == 1
    assert np.allclose(data["onoise_rl"], data["onoise_spectrum"], rtol=1e-6)
    assert np.all(data.get("onoise_rs", 0) == 0)


def test_sp_record(spice_runs):
    data = read_wrdata(spice_runs["rc_sp.txt"])
    assert list(data) == ["frequency", "S_1_1", "S_1_2", "S_2_1", "S_2_2"]
    for name in ("S_1_1", "S_1_2", "S_2_1", "S_2_2"):
        assert np.iscomplexobj(data[name]) and len(data[name]) == len(data["frequency"])
    assert np.all(np.diff(data["frequency"]) > 0)


def test_tran_record(spice_runs):
    data = read_wrdata(spice_runs["rc_tran.txt"])
    assert list(data) == ["time", "v(in)", "v(out)"]
    time = data["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(10e-6)
    assert np.all(np.diff(time) >= 0)
    assert np.allclose(data["v(in)"], np.sin(2 * np.pi * 1e6 * time), atol=1e-6)


def test_repeated_time_is_accepted(cases):
    data = read_wrdata(cases / "wrdata_time_repeat.txt")
    assert list(data["time"]) == [0.0, 1e-9, 1e-9, 2e-9]


def test_voltage_sweep_is_read(cases):
    data = read_wrdata(cases / "wrdata_sweep_scale.txt")
    assert list(data) == ["v-sweep", "v(out)"]
    assert list(data["v-sweep"]) == [0.0, 0.1] and list(data["v(out)"]) == [0.0, 0.05]


# Faulty records

@pytest.mark.parametrize(
    "name, fault",
    [
        ("wrdata_no_header.txt", "not vector names"),
        ("wrdata_header_short.txt", "header has 2 names but the data rows have 3 columns"),
        ("wrdata_bad_line.txt", "line 3 does not parse"),
        ("wrdata_short_row.txt", "line 4 has 2 columns"),
        ("wrdata_nan.txt", "line 3 holds nan in 'onoise_spectrum'"),
        ("wrdata_freq_repeat.txt", "frequency is not strictly increasing at line 4"),
        ("wrdata_freq_down.txt", "frequency is not strictly increasing at line 4"),
        ("wrdata_time_back.txt", "time is not non-decreasing at line 4"),
        ("wrdata_time_complex.txt", "written twice in a transient"),
        ("wrdata_no_singlescale.txt", "set wr_singlescale"),
        ("wrdata_current_sweep.txt", "scale 'i-sweep' is not one of"),
        ("wrdata_sweep_repeat.txt", "v-sweep is not strictly increasing at line 4"),
    ],
)
def test_faulty_record_is_refused(cases, name, fault):
    with pytest.raises(SpiceDataError) as error:
        read_wrdata(cases / name)
    print(f"{name}: {error.value}")
    assert name in str(error.value)
    assert fault in str(error.value)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(SpiceDataError, match="absent.txt: file not found"):
        read_wrdata(tmp_path / "absent.txt")


def test_empty_file_is_refused(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(SpiceDataError, match="empty.txt: file is empty"):
        read_wrdata(path)


def test_header_without_rows_is_refused(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" frequency       v(out)          v(out)         \n")
    with pytest.raises(SpiceDataError, match="no data rows"):
        read_wrdata(path)


def test_error_is_a_value_error():
    assert issubclass(SpiceDataError, ValueError)
