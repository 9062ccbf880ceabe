import numpy as np
import pytest

from revrail.model_fit import (FitError, conductance_capacitance, fit_gate_capacitance, fit_pair, fit_pass,
                               gate_at_current, mirror_pole, pass_charges, pass_current, series_rc, slope_at,
                               thermal_voltage, zero_crossing)

UT = thermal_voltage(27)
KNOWN = {"pass_vt0": -0.09, "pass_n": 1.17, "pass_beta": 1.1, "pass_gamma": 0.23, "pass_dibl": 0.046,
         "pass_theta": 8.0, "pass_lambda": 0.5}
BIASES = [(0.95, 1.8), (1.0, 1.8), (1.05, 1.8), (1.0, 1.65), (1.0, 1.95)]


def sweeps(params=KNOWN, scale=1.0, biases=BIASES):
    vg = np.arange(0.3, 1.8, 0.002)
    result = []
    for vs, vd in biases:
        current = scale * pass_current(params, vg, vd, vs, UT)
        result.append({"vg": vg, "vd": np.full(vg.size, vd), "vs": np.full(vg.size, vs), "current": current})
    return result


# the law itself, against its textbook limits

def test_weak_inversion_slope_is_n_ut():
    params = dict(KNOWN, pass_theta=0.0, pass_lambda=0.0)
    vg = np.array([0.40, 0.41])
    current = pass_current(params, vg, 1.8, 1.0, UT)
    slope = np.log(current[1] / current[0]) / 0.01
    assert slope == pytest.approx(1 / (KNOWN["pass_n"] * UT), rel=1e-3)


def test_strong_inversion_is_square_law():
    params = dict(KNOWN, pass_theta=0.0, pass_lambda=0.0, pass_gamma=0.0, pass_dibl=0.0)
    n, beta, vt = KNOWN["pass_n"], KNOWN["pass_beta"], KNOWN["pass_vt0"]
    vg = 1.0 + vt + 0.8
    # vds above the overdrive over n keeps the reverse charge negligible
    current = pass_current(params, vg, 2.0, 1.0, UT)
    assert current == pytest.approx(beta / (2 * n) * 0.8 ** 2, rel=1e-4)


def test_body_effect_and_dibl_move_the_threshold():
    params = dict(KNOWN, pass_theta=0.0, pass_lambda=0.0)
    at_0v95 = gate_at_current(params, 1e-4, 1.8, 0.95, UT)
    at_1v05 = gate_at_current(params, 1e-4, 1.8 + 0.1, 1.05, UT)
    body = KNOWN["pass_gamma"] * (np.sqrt(0.8 + 1.05) - np.sqrt(0.8 + 0.95))
    assert at_1v05 - at_0v95 == pytest.approx(0.1 + body, abs=1e-6)
    lower = gate_at_current(params, 1e-4, 1.7, 1.0, UT)
    higher = gate_at_current(params, 1e-4, 1.9, 1.0, UT)
    assert lower - higher == pytest.approx(0.2 * KNOWN["pass_dibl"], abs=1e-6)


def test_no_current_without_drain_voltage_and_reversed_below_source():
    assert pass_current(KNOWN, 1.5, 1.0, 1.0, UT) == pytest.approx(0.0, abs=1e-15)
    assert pass_current(KNOWN, 1.5, 0.99, 1.0, UT) < 0


# pass-device fit

def test_known_pass_device_is_recovered():
    params = fit_pass(sweeps(), UT)
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=1e-3, abs=1e-5), name
    assert params["pass_gate_error"] < 1e-5


def test_doubled_current_doubles_beta_only():
    params = fit_pass(sweeps(scale=2.0), UT)
    assert params["pass_beta"] == pytest.approx(2 * KNOWN["pass_beta"], rel=1e-3)
    assert params["pass_n"] == pytest.approx(KNOWN["pass_n"], rel=1e-3)
    assert params["pass_vt0"] == pytest.approx(KNOWN["pass_vt0"], abs=1e-4)


def test_negated_current_is_refused():
    with pytest.raises(FitError):
        fit_pass(sweeps(scale=-1.0), UT)


def test_a_kinked_device_misses_the_gate_tolerance():
    data = sweeps()
    for sweep in data:
        # a 20 mV gate step half-way up, which no EKV law follows
        shifted = pass_current(KNOWN, sweep["vg"] + 0.02, sweep["vd"], sweep["vs"], UT)
        sweep["current"] = np.where(sweep["current"] > 1e-3, shifted, sweep["current"])
    with pytest.raises(FitError, match="gate voltage"):
        fit_pass(data, UT)


@pytest.mark.parametrize("damage", ["nan", "one_bias", "short_range", "one_drain"])
def test_unusable_pass_data_is_refused(damage):
    data = sweeps()
    if damage == "nan":
        data[1]["current"][100] = np.nan
    elif damage == "one_bias":
        data = data[:1]
    elif damage == "short_range":
        for sweep in data:
            sweep["current"] = np.minimum(sweep["current"], 2e-3)
    else:
        data = sweeps(biases=BIASES[:3])
    with pytest.raises(FitError):
        fit_pass(data, UT)


# gate capacitance

def test_gate_capacitance_ends_are_recovered():
    gates = np.array([gate_at_current(KNOWN, current, 1.8, 1.0, UT) for current in (5e-5, 1e-4, 1e-3, 1e-2, 15e-3)])
    forward, _ = pass_charges(KNOWN, gates, 1.8, 1.0, UT)
    share = 1 - np.exp(-forward)
    capacitance = 0.28e-12 * (1 - share) + 0.43e-12 * share
    weak, strong = fit_gate_capacitance(KNOWN, gates, 1.8, 1.0, capacitance, UT)
    assert weak == pytest.approx(0.28e-12, rel=1e-6)
    assert strong == pytest.approx(0.43e-12, rel=1e-6)
    with pytest.raises(FitError):
        fit_gate_capacitance(KNOWN, gates, 1.8, 1.0, -capacitance, UT)
    with pytest.raises(FitError):
        fit_gate_capacitance(KNOWN, gates[:2], 1.8, 1.0, capacitance[:2], UT)


# error amplifier

def pair_sweep(gm=130e-6, tail=20e-6, offset=1e-5):
    vd = np.arange(-0.4, 0.4 + 1e-9, 5e-4)
    return vd, tail * np.tanh(gm * (vd - offset) / tail)


def test_pair_transconductance_is_recovered():
    vd, current = pair_sweep()
    assert fit_pair(vd, current, 20e-6, 1e-5) == pytest.approx(130e-6, rel=1e-6)


def test_pair_with_the_wrong_tail_or_sign_is_refused():
    vd, current = pair_sweep()
    with pytest.raises(FitError):
        fit_pair(vd, -current, 20e-6, 1e-5)
    # a tail half the real one cannot follow the sweep
    with pytest.raises(FitError):
        fit_pair(vd, current, 10e-6, 1e-5)
    with pytest.raises(FitError):
        fit_pair(vd[np.abs(vd) < 0.05], current[np.abs(vd) < 0.05], 20e-6, 1e-5)


def test_mirror_pole_and_its_sign():
    freq = 1e6
    assert mirror_pole(130e-6, 130e-6 / (1 + 1j * freq / 33e6), freq) == pytest.approx(33e6, rel=1e-9)
    with pytest.raises(FitError):
        mirror_pole(130e-6, 130e-6 * (1 + 1j * freq / 33e6), freq)
    with pytest.raises(FitError):
        mirror_pole(-130e-6, 130e-6, freq)


def test_series_rc_and_shunt_admittance():
    freq = 1e6
    omega = 2 * np.pi * freq
    rz, cc = series_rc(13.7e3 + 1 / (1j * omega * 4.5e-12), freq)
    assert rz == pytest.approx(13.7e3)
    assert cc == pytest.approx(4.5e-12)
    with pytest.raises(FitError):
        series_rc(13.7e3 + 1j * omega * 1e-6, freq)
    conductance, capacitance = conductance_capacitance(10e-6 + 1j * omega * 0.5e-12, freq)
    assert conductance == pytest.approx(10e-6)
    assert capacitance == pytest.approx(0.5e-12)


def test_zero_crossing_and_slope():
    x = np.linspace(0, 1, 101)
    assert zero_crossing(x, x - 0.4321) == pytest.approx(0.4321)
    assert slope_at(x, 3 * x + 1, 0.5, 0.05) == pytest.approx(3.0)
    with pytest.raises(FitError):
        zero_crossing(x, x + 1)
    with pytest.raises(FitError):
        zero_crossing(x, np.sin(10 * x))
    with pytest.raises(FitError):
        zero_crossing(x, np.where(x > 0.9, np.nan, x - 0.5))
    with pytest.raises(FitError):
        slope_at(x, x, 2.0, 0.05)
