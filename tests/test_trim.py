import os

import numpy as np
import pytest

from revrail import ngspice, trim
from revrail.data import MeasurementError

CODES = np.arange(32)


def linear_sweep(base=0.98, step=1.1e-3, offset_steps=0.2):
    vouts = base + step * CODES
    ratios = 0.6 + 0.7e-3 * (16 - CODES) + offset_steps * 0.7e-3
    return vouts, ratios * vouts


def test_sweep_known_answer():
    vouts, fbs = linear_sweep()
    vouts[20:] += 0.2e-3
    figures = trim.sweep(vouts, fbs)
    assert figures["step_min_mv"] == pytest.approx(1.1, abs=1e-6)
    assert figures["step_max_mv"] == pytest.approx(1.3, abs=1e-6)
    assert figures["range_below_mv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["range_above_mv"] == pytest.approx(1e3 * (0.98 + 31 * 1.1e-3 + 0.2e-3 - 1.0), abs=1e-6)
    assert figures["code16_err_mv"] == pytest.approx(1e3 * (0.98 + 16 * 1.1e-3 - 1.0), abs=1e-6)


def test_ratio_at_code_16_in_steps():
    for offset in (0.2, -0.4):
        vouts, fbs = linear_sweep(offset_steps=offset)
        figures = trim.sweep(vouts, fbs)
        assert figures["ratio16_err_steps"] == pytest.approx(offset, abs=1e-6)
        assert figures["ratio_step_ppm"] == pytest.approx(700, abs=1e-3)


def test_sweep_that_falls_with_code_is_refused():
    vouts, fbs = linear_sweep()
    with pytest.raises(MeasurementError):
        trim.sweep(vouts[::-1], fbs[::-1])
    vouts[7] = vouts[6]
    with pytest.raises(MeasurementError):
        trim.sweep(vouts, fbs)
    with pytest.raises(MeasurementError):
        trim.sweep(vouts[:31], fbs[:31])


LOG = """trim witness 1.00021 0.600126 5.03634E-06
trim below 0.999071 0.600127 5.03634E-06
trim above 1.00021 0.600126 5.03634E-06
trim chosen 1 0 0 0 0 1
trim light 1.00021 0.600126 5.03634E-06
trim heavy 0.998627 0.59986 5.03336E-06
"""


def test_read_points_and_code():
    points, chosen = trim.read_points(LOG)
    assert points["heavy"]["vout"] == pytest.approx(0.998627)
    assert points["witness"]["ibias"] == pytest.approx(5.03634e-6)
    assert trim.chosen_code(chosen) == (16, True)
    _, chosen = trim.read_points(LOG.replace("chosen 1 0 0 0 0 1", "chosen 0 1 1 1 1 0"))
    assert trim.chosen_code(chosen) == (15, False)


@pytest.mark.parametrize("log", [
    LOG + "trim light 1.0 0.6 5e-6\n",
    LOG.replace("0.998627", "0.99x"),
    LOG.replace("trim chosen 1 0 0 0 0 1\n", ""),
    LOG.replace("chosen 1 0 0 0 0 1", "chosen 1 0 2 0 0 1"),
    LOG + "Warning from checkvalid: vector nearer is not available or has zero length.\n",
])
def test_garbled_log_is_refused(log):
    with pytest.raises(MeasurementError):
        points, chosen = trim.read_points(log)
        trim.chosen_code(chosen)


def test_point_off_regulation_is_refused():
    points, _ = trim.read_points(LOG.replace("trim heavy 0.998627", "trim heavy 1.6"))
    with pytest.raises(MeasurementError):
        trim.require(points, ["heavy"])
    with pytest.raises(MeasurementError):
        trim.require(points, ["code3"])


def test_witness_refuses_a_trim_away_from_27c():
    assert trim.witness(5.01e-6, 5.0e-6) == pytest.approx(0.002)
    for value in (5.05e-6, 4.95e-6):
        with pytest.raises(MeasurementError):
            trim.witness(value, 5.0e-6)


def test_header_moved_to_27c():
    text = "* ss\n.option seed=1\n.temp -40\n.param vdd=1.7\n"
    assert ".temp 27\n" in trim.at_trim_temperature(text)
    assert ".temp -40" not in trim.at_trim_temperature(text)
    with pytest.raises(MeasurementError):
        trim.at_trim_temperature("* no temperature\n")


def msb_waveform(first, second):
    time = np.linspace(0, 30e-6, 6001)
    vout = np.where((time >= 10e-6) & (time < 20e-6), 1.0011, 1.0)
    vout = vout + first * np.exp(-(time - 10e-6) / 0.3e-6) * (time >= 10e-6)
    vout = vout + second * np.exp(-(time - 20e-6) / 0.3e-6) * (time >= 20e-6)
    return time, vout


def test_msb_glitch_takes_the_worse_edge():
    worst, levels = trim.glitch(*msb_waveform(0.020, -0.005))
    assert worst == pytest.approx(0.020 - 0.0, abs=0.3e-3)
    assert levels[0] == pytest.approx(1.1e-3, abs=1e-5)
    assert levels[1] == pytest.approx(-1.1e-3, abs=1e-5)
    worst, _ = trim.glitch(*msb_waveform(-0.004, -0.015))
    assert worst == pytest.approx(0.015, abs=0.3e-3)


def test_msb_glitch_refuses_a_short_run():
    time, vout = msb_waveform(0.02, 0.0)
    keep = time < 25e-6
    with pytest.raises(MeasurementError):
        trim.glitch(time[keep], vout[keep])


def test_search_sets_temperature_before_every_analysis():
    script = trim.control(-40, 1.7, nominal=True).splitlines()
    assert not any(line.split()[:1] in (["reset"], ["alterparam"]) for line in script)
    temp = None
    for line in script:
        if line.startswith("option temp="):
            temp = float(line.split("=")[1])
        if line.startswith('echo "trim ') and not line.startswith('echo "trim chosen'):
            tag = line.split()[2]
            expected = 27 if tag in ("witness", "below", "above") or tag.startswith("trial") else -40
            assert temp == expected, tag


STAND_IN = """trim search on a stand-in regulator whose vout is linear in the code
vsup supply 0 1.8
rsup supply vin 0.5
xdut vin 0 vout trim4 trim3 trim2 trim1 trim0 ldo
rload vout 0 10k
vpin4 pin4 0 1.8
vpin3 pin3 0 0
vpin2 pin2 0 0
vpin1 pin1 0 0
vpin0 pin0 0 0
rpin4 pin4 trim4 10k
rpin3 pin3 trim3 10k
rpin2 pin2 trim2 10k
rpin1 pin1 trim1 10k
rpin0 pin0 trim0 10k
.subckt ldo vin vss vout trim4 trim3 trim2 trim1 trim0
bcode code vss v = 16*u(v(trim4)-0.9) + 8*u(v(trim3)-0.9) + 4*u(v(trim2)-0.9) + 2*u(v(trim1)-0.9) + u(v(trim0)-0.9)
rcode code vss 1meg
bout vout vss v = {base} + 1.2e-3*v(code)
bfb fb vss v = 0.6*v(vout)
rfb fb vss 1meg
.ends ldo
"""


@pytest.mark.parametrize("base, code", [(0.9804, 16), (0.9798, 17), (0.9604, 31), (1.0004, 0)])
def test_search_in_ngspice_finds_the_nearest_code(tmp_path, base, code):
    # vout = base + 1.2 mV per code: 0.9804 is nearest 1.0 at 16.33 -> 16, 0.9798 at 16.83 -> 17
    deck = STAND_IN.replace("{base}", str(base)) + trim.control(27, 1.8, nominal=False, ibias="-i(vsup)") + ".end\n"
    log = ngspice.run(deck, str(tmp_path), "search")
    points, chosen = trim.read_points(log)
    found, _ = trim.chosen_code(chosen)
    assert found == code
    assert points["light"]["vout"] == pytest.approx(base + 1.2e-3 * code, abs=1e-6)
