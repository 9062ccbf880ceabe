import os
import subprocess
import sys

import numpy as np
import pytest

from revrail.data import MeasurementError, read_table
from revrail.startup import settling

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(__file__))
STOP = 40e-6


def test_known_settling_time():
    table = read_table(os.path.join(CASES, "startup_whole.dat"), ["time", "v(vout)"])
    result = settling(table["time"], table["v(vout)"], STOP)
    # 0.97 V at 12 us rising to 1.0 V at 13 us enters the 2 % band at 12.333 us
    assert result["settle"] == pytest.approx(12.333e-6, abs=0.01e-6)
    assert result["final"] == pytest.approx(1.0, abs=1e-6)
    assert result["peak"] == pytest.approx(1.1, abs=1e-3)
    assert result["dip"] == pytest.approx(0.97, abs=1e-3)


@pytest.mark.parametrize("late", [0.95, 1.06])
def test_later_excursion_governs(late):
    time = np.linspace(0, STOP, 4001)
    early = 2.0 - late
    vout = np.interp(time, [0, 5e-6, 8e-6, 9e-6, 20e-6, 21e-6, 22e-6, STOP],
                     [0, 1.0, early, 1.0, 1.0, late, 1.0, 1.0])
    result = settling(time, vout, STOP)
    # the later excursion leaves the band by 3 or 6 times its width; it re-enters on the way back
    limit = 0.02
    share = (abs(late - 1) - limit) / abs(late - 1)
    assert result["settle"] == pytest.approx(21e-6 + share * 1e-6, abs=0.02e-6)


def test_truncated_case_is_refused():
    table = read_table(os.path.join(CASES, "startup_truncated.dat"), ["time", "v(vout)"])
    with pytest.raises(MeasurementError):
        settling(table["time"], table["v(vout)"], STOP)


def test_unsettled_end_is_refused():
    time = np.linspace(0, STOP, 4001)
    vout = 1.0 + 0.05 * np.sin(2 * np.pi * time / 3e-6)
    with pytest.raises(MeasurementError):
        settling(time, vout, STOP)


def test_dead_output_is_refused():
    time = np.linspace(0, STOP, 401)
    with pytest.raises(MeasurementError):
        settling(time, np.zeros_like(time), STOP)


def test_post_script_refuses_truncated_case(tmp_path):
    with open(os.path.join(CASES, "startup_truncated.dat")) as handle:
        (tmp_path / "startup.dat").write_text(handle.read())
    result = subprocess.run([sys.executable, "-m", "revrail.startup", "--stop", "40e-6", "--dir", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout
