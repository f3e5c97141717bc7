from pathlib import Path

import numpy as np
import pytest

from cadcabledrive.waveform import WaveformError, read_wrdata, resample

CASES = Path(__file__).parent / "cases"
TIMES = [0.0, 1e-12, 2e-12, 4e-12, 8e-12]
TXP = [0.0, 1e-3, 2e-3, 4e-3, 8e-3]
SUPPLY = [-1.8e-3, -1.8e-3, -1.9e-3, -2.0e-3, -2.0e-3]


# READING

def test_pairs_without_header():
    traces = read_wrdata(CASES / "wrdata_pairs.txt")
    assert list(traces) == ["v0", "v1"]
    np.testing.assert_allclose(traces["v0"].time, TIMES)
    np.testing.assert_allclose(traces["v0"].value, TXP)
    np.testing.assert_allclose(traces["v1"].value, SUPPLY)


def test_pairs_with_given_names():
    traces = read_wrdata(CASES / "wrdata_pairs.txt", names=["txp", "supply"])
    np.testing.assert_allclose(traces["supply"].value, SUPPLY)


def test_header_names():
    traces = read_wrdata(CASES / "wrdata_named.txt")
    assert list(traces) == ["v(txp)", "i(vdd)"]
    np.testing.assert_allclose(traces["i(vdd)"].time, TIMES)
    np.testing.assert_allclose(traces["i(vdd)"].value, SUPPLY)


def test_single_scale():
    traces = read_wrdata(CASES / "wrdata_single.txt", single_scale=True)
    assert list(traces) == ["v(txp)", "i(vdd)"]
    np.testing.assert_allclose(traces["v(txp)"].value, TXP)
    np.testing.assert_allclose(traces["i(vdd)"].time, TIMES)


def test_repeated_time_keeps_last(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text("0 1 0 5\n1 2 1 6\n1 3 1 7\n2 4 2 8\n")
    traces = read_wrdata(path)
    np.testing.assert_allclose(traces["v0"].time, [0, 1, 2])
    np.testing.assert_allclose(traces["v0"].value, [1, 3, 4])


# BAD FILES

@pytest.mark.parametrize("name, options, message", [
    ("missing.txt", {}, "no such file"),
    ("wrdata_empty.txt", {}, "empty file"),
    ("wrdata_garbled.txt", {}, ":3: non-numeric line"),
    ("wrdata_backwards.txt", {}, ":4: time of v0 goes backwards"),
    ("wrdata_ragged.txt", {}, ":4: 3 columns, expected 4"),
    ("wrdata_odd.txt", {}, "expected time/value pairs"),
    ("wrdata_nan.txt", {}, ":2: value is not finite"),
    ("wrdata_pairs.txt", {"names": ["only"]}, "2 vectors in the file, 1 names given"),
    ("wrdata_named.txt", {"single_scale": True}, "does not match one time column"),
    ("wrdata_single.txt", {}, "expected time/value pairs"),
])
def test_bad_file_raises(name, options, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name, **options)


def test_header_only_raises(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time v(a) time v(b)\n")
    with pytest.raises(WaveformError, match="no data rows"):
        read_wrdata(path)


# RESAMPLING

def test_resample_uniform():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 6.0, 4.0])
    grid, result = resample(time, value, 0.5, 0.5, 3.5)
    np.testing.assert_allclose(grid, [0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5])
    np.testing.assert_allclose(result, [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 5.0])


@pytest.mark.parametrize("start, stop, step", [(-0.1, 3.0, 0.5), (0.0, 4.1, 0.5), (0.0, 3.0, 0.0)])
def test_resample_outside_raises(start, stop, step):
    with pytest.raises(WaveformError):
        resample([0.0, 1.0, 4.0], [0.0, 1.0, 2.0], step, start, stop)


def test_resample_backwards_raises():
    with pytest.raises(WaveformError, match="increase"):
        resample([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], 0.5)
