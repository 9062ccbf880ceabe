import math

import numpy as np
import pytest

from revrail.data import MeasurementError, read_table, read_values, require_complete, window_mean


def write(path, text):
    path.write_text(text)
    return str(path)


def test_reads_named_columns(tmp_path):
    path = write(tmp_path / "t.dat", " time v(vout)\n 0 0.5\n 1e-6 0.7\n 2e-6 0.9\n")
    table = read_table(path, ["time", "v(vout)"])
    assert table["v(vout)"].tolist() == [0.5, 0.7, 0.9]


def test_complex_pairs_get_imag_key(tmp_path):
    path = write(tmp_path / "t.dat", " frequency v(a) v(a)\n 1 1 -2\n 10 3 -4\n")
    table = read_table(path, ["frequency", "v(a)", "v(a)"])
    assert table["v(a).imag"].tolist() == [-2, -4]


@pytest.mark.parametrize("text", [
    "",
    " time v(x)\n",
    " time v(y)\n 0 1\n 1 2\n",
    " time v(x)\n 0 1\n 1 abc\n",
    " time v(x)\n 0 1\n 1 nan\n",
    " time v(x)\n 0 1\n 1 2 3\n",
    " time v(x)\n 0 1\n 0 2\n",
])
def test_refuses_bad_tables(tmp_path, text):
    path = write(tmp_path / "t.dat", text)
    with pytest.raises(MeasurementError):
        read_table(path, ["time", "v(x)"])


def test_refuses_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(str(tmp_path / "none.dat"), ["time", "v(x)"])


def test_truncated_run_is_refused():
    with pytest.raises(MeasurementError):
        require_complete(np.array([0, 1e-6, 2e-6]), 3e-6, "x")
    require_complete(np.array([0, 1e-6, 3e-6]), 3e-6, "x")


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10, 101)
    assert window_mean(time, 2 * time, 4, 6) == pytest.approx(10)


def test_window_mean_outside_run():
    time = np.linspace(0, 10, 101)
    with pytest.raises(MeasurementError):
        window_mean(time, time, 8, 11)


def test_values(tmp_path):
    path = write(tmp_path / "op.txt", "a = 1.5\nnoise line\nb = -2e-3\n")
    assert read_values(path, ["a", "b"]) == {"a": 1.5, "b": -2e-3}
    with pytest.raises(MeasurementError):
        read_values(path, ["a", "c"])
    bad = write(tmp_path / "bad.txt", "a = 1.5x\n")
    with pytest.raises(MeasurementError):
        read_values(bad, ["a"])
    twice = write(tmp_path / "twice.txt", "a = 1\na = 2\n")
    with pytest.raises(MeasurementError):
        read_values(twice, ["a"])
    inf = write(tmp_path / "inf.txt", "a = inf\n")
    with pytest.raises(MeasurementError):
        read_values(inf, ["a"])
    assert math.isfinite(read_values(path, ["a"])["a"])
