import os
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from revrail.data import MeasurementError
from revrail.loop import margins, tian

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(__file__))


def two_pole(freq, a0=1000.0, f1=1e3, f2=5e6):
    s = 2j * np.pi * freq
    return a0 / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))


def exact_margin(a0=1000.0, f1=1e3, f2=5e6):
    f_unity = brentq(lambda f: abs(two_pole(f, a0, f1, f2)) - 1, 1e3, 1e9)
    return f_unity, 180 - np.degrees(np.arctan(f_unity / f1) + np.arctan(f_unity / f2))


def test_two_pole_margin():
    freq = np.logspace(2, 9, 281)
    f_unity, pm, gm = margins(freq, two_pole(freq))
    exact_f, exact_pm = exact_margin()
    assert f_unity == pytest.approx(exact_f, rel=0.01)
    assert pm == pytest.approx(exact_pm, abs=0.5)
    assert gm is None


def test_gain_of_two_moves_the_margin():
    freq = np.logspace(2, 9, 281)
    _, pm_one, _ = margins(freq, two_pole(freq))
    _, pm_two, _ = margins(freq, two_pole(freq, a0=2000))
    assert pm_one - pm_two > 5


def test_gain_margin_of_three_poles():
    freq = np.logspace(2, 9, 561)
    s = 2j * np.pi * freq
    pole = 2 * np.pi * 1e6
    gain = 2.0 / (1 + s / pole) ** 3
    # phase -180 where each pole gives 60 deg, |L| there is 2/8
    _, _, gm = margins(freq, gain)
    assert gm == pytest.approx(-20 * np.log10(2 / 8), abs=0.1)


@pytest.mark.parametrize("first,second", [(60, 40), (40, 60)])
def test_smallest_of_two_crossings(first, second):
    freq = np.logspace(3, 8, 501)
    logf = np.log10(freq)
    # |L| falls through unity at 10 kHz, rises again and falls through at 1 MHz
    logm = np.interp(logf, [3, 4, 5, 6, 8], [2, 0, 0.5, 0, -2]) - 1e-6
    phase = np.interp(logf, [3, 4, 5, 6, 8], [0, first - 180, -90, second - 180, -170])
    _, pm, _ = margins(freq, 10 ** logm * np.exp(1j * np.radians(phase)))
    assert pm == pytest.approx(min(first, second), abs=0.5)


def test_reversed_loop_is_refused():
    freq = np.logspace(2, 9, 281)
    with pytest.raises(MeasurementError):
        margins(freq, -two_pole(freq))


def test_loop_below_unity_is_refused():
    freq = np.logspace(2, 9, 281)
    with pytest.raises(MeasurementError):
        margins(freq, two_pole(freq) / 1e4)


def test_tian_removes_loading():
    freq = np.logspace(2, 9, 281)
    s = 2j * np.pi * freq
    ratio = two_pole(freq)
    a = (1 / (1 / 1e3 + s * 50e-12)) / 40e3
    t_open = ratio * (1 + a)
    tv = t_open + a
    ti = (1 + t_open) / a
    vy = 1 / (1 + tv)
    gain = tian(vy - 1, vy, -1 / (1 + ti))
    assert np.allclose(gain, ratio, rtol=1e-9)
    # the voltage run alone reads the loaded loop wrongly
    assert not np.allclose(-(vy - 1) / vy, ratio, rtol=0.01)


def run_post(tmp_path, loop_v="loop_v.dat", op="op_regulating.txt"):
    for name, source in [("loop_v.dat", loop_v), ("loop_i.dat", "loop_i.dat"), ("op.txt", op)]:
        with open(os.path.join(CASES, source)) as handle:
            (tmp_path / name).write_text(handle.read())
    return subprocess.run([sys.executable, "-m", "revrail.loop", "--dir", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)


def test_post_script_on_case(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    exact_f, exact_pm = exact_margin()
    assert float(values["pm_deg"]) == pytest.approx(exact_pm, abs=0.5)
    assert float(values["ugf_hz"]) == pytest.approx(exact_f, rel=0.01)


def test_post_refuses_garbled_data(tmp_path):
    assert run_post(tmp_path, loop_v="loop_v_garbled.dat").returncode != 0


def test_post_refuses_dead_bias(tmp_path):
    result = run_post(tmp_path, op="op_dead_bias.txt")
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout
