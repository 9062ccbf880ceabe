import os
import subprocess
import sys

import numpy as np
import pytest

from revrail.data import MeasurementError
from revrail.step import deviations

ROOT = os.path.dirname(os.path.dirname(__file__))
UP, DOWN, STOP = 20e-6, 40e-6, 60e-6


def wave(dips=((21e-6, 0.95),), bump=(41e-6, 1.03)):
    points = [(0, 1.0), (UP, 1.0)]
    points += list(dips)
    points += [(30e-6, 0.998), (DOWN, 0.998), bump, (45e-6, 1.0), (STOP, 1.0)]
    points.sort()
    time = np.linspace(0, STOP, 6001)
    return time, np.interp(time, [p[0] for p in points], [p[1] for p in points])


def test_known_deviations():
    time, vout = wave()
    under, over = deviations(time, vout, UP, DOWN, STOP)
    assert under == pytest.approx(0.050, abs=1e-4)
    assert over == pytest.approx(0.032, abs=1e-4)


@pytest.mark.parametrize("dips", [((21e-6, 0.96), (24e-6, 0.94)), ((21e-6, 0.94), (24e-6, 0.96))])
def test_deepest_dip_in_either_order(dips):
    time, vout = wave(dips=dips)
    under, _ = deviations(time, vout, UP, DOWN, STOP)
    assert under == pytest.approx(0.060, abs=1e-4)


def test_swapped_edges_are_refused():
    time, vout = wave()
    with pytest.raises(MeasurementError):
        deviations(time, vout, DOWN, UP, STOP)


@pytest.mark.parametrize("offset", [0.8, -0.02])
def test_level_outside_the_band_is_refused(offset):
    time, vout = wave()
    with pytest.raises(MeasurementError):
        deviations(time, vout + offset, UP, DOWN, STOP)


def test_truncated_run_is_refused():
    time, vout = wave()
    keep = time < 50e-6
    with pytest.raises(MeasurementError):
        deviations(time[keep], vout[keep], UP, DOWN, STOP)


def test_post_script(tmp_path):
    time, vout = wave()
    lines = [" time v(vout)"] + [f" {t:.8e} {v:.8e}" for t, v in zip(time, vout)]
    (tmp_path / "step.dat").write_text("\n".join(lines) + "\n")
    args = [sys.executable, "-m", "revrail.step", "--up", "20e-6", "--down", "40e-6", "--stop", "60e-6",
            "--dir", str(tmp_path)]
    result = subprocess.run(args, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "undershoot_mv = 50" in result.stdout
    (tmp_path / "step.dat").write_text(" time v(vout)\n 0 1\n 1e-6 x\n")
    assert subprocess.run(args, cwd=ROOT, capture_output=True).returncode != 0
    (tmp_path / "step.dat").unlink()
    assert subprocess.run(args, cwd=ROOT, capture_output=True).returncode != 0
