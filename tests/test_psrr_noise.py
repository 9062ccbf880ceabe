import numpy as np
import pytest

from revrail.data import MeasurementError
from revrail.noise import integrated_rms
from revrail.operating import check_regulating
from revrail.psrr import rejection_db


def test_flat_rejection():
    freq = np.logspace(2, 8, 61)
    assert rejection_db(freq, 0.05 * np.ones(61), np.ones(61), 1e5) == pytest.approx(26.02, abs=0.01)


def test_rejection_picks_its_frequency():
    freq = np.logspace(2, 8, 61)
    vout = 0.01 * (1 + 1j * freq / 1e5)
    # 40 dB at low frequency, 3 dB less at 100 kHz
    assert rejection_db(freq, vout, np.ones(61), 1e5) == pytest.approx(40 - 3.01, abs=0.05)
    with pytest.raises(MeasurementError):
        rejection_db(freq, vout, np.ones(61), 1e9)


def test_white_noise():
    freq = np.logspace(3, 8, 101)
    value = integrated_rms(freq, 10e-9 * np.ones(101), 1e4, 1e7)
    assert value == pytest.approx(10e-9 * np.sqrt(1e7 - 1e4), rel=1e-6)


def test_flicker_noise():
    freq = np.logspace(3, 8, 101)
    density = np.sqrt(1e-12 / freq)
    assert integrated_rms(freq, density, 1e4, 1e7) == pytest.approx(np.sqrt(1e-12 * np.log(1e3)), rel=0.003)


def test_noise_band_outside_data():
    freq = np.logspace(5, 8, 31)
    with pytest.raises(MeasurementError):
        integrated_rms(freq, np.ones(31), 1e4, 1e7)


@pytest.mark.parametrize("text", ["vout_op_v = 1.020\nibias_op_ua = 5\n", "vout_op_v = 0.98\nibias_op_ua = 5\n",
                                  "vout_op_v = 1.0\nibias_op_ua = 0.5\n", "vout_op_v = 1.0\n"])
def test_out_of_band_operating_points(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        check_regulating(str(path))


def test_regulating_point(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("vout_op_v = 1.010\nibias_op_ua = 4.2\n")
    assert check_regulating(str(path))["ibias_op_ua"] == 4.2
