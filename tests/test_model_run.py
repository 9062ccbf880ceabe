import json
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from revrail import decks, model_bench, model_run, ngspice
from revrail.data import MeasurementError
from revrail.model_fit import gate_at_current, thermal_voltage
from revrail.step import deviations

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "model_parameters_tt.json")


def test_parameter_list_matches_the_verilog_a():
    with open(model_run.MODEL_SOURCE) as handle:
        declared = re.findall(r"^\s*parameter real (\w+)", handle.read(), re.MULTILINE)
    assert len(declared) == len(set(declared))
    assert set(declared) == set(model_run.MODEL_PARAMETERS) | set(model_run.FIXED_PARAMETERS)


def test_model_avoids_discrete_time_operators():
    # OpenVAF compiles these and gets them wrong
    with open(model_run.MODEL_SOURCE) as handle:
        compact = handle.read().replace(" ", "")
    for operator in ("cross(", "timer(", "transition(", "idtmod(", "absdelay(", "@("):
        assert operator not in compact


@pytest.mark.parametrize("text, value", [("10m", 1e-2), ("100u", 1e-4), ("5n", 5e-9), ("1meg", 1e6),
                                         ("20f", 2e-14), ("60e-6", 6e-5), ("1.5", 1.5)])
def test_spice_numbers(text, value):
    assert model_run.spice_number(text) == pytest.approx(value)


def test_bad_spice_number_and_load_order_are_refused():
    with pytest.raises(MeasurementError):
        model_run.spice_number("ten")
    with pytest.raises(MeasurementError):
        model_run.pwl_text([(0, 1e-4), (2e-6, 1e-2), (1e-6, 1e-4)])
    with pytest.raises(MeasurementError):
        model_run.pwl_text([(1e-6, 1e-4), (2e-6, 1e-2)])


def test_parameters_round_trip(tmp_path):
    params = model_run.load_parameters(CASE)
    path = str(tmp_path / "p.json")
    model_run.save_parameters(params, path, "test")
    assert model_run.load_parameters(path) == params
    card = model_run.model_subcircuit(params)
    for name in model_run.MODEL_PARAMETERS:
        assert f"+ {name}=" in card


@pytest.mark.parametrize("damage", ["missing", "garbled", "nan", "no_corner"])
def test_damaged_parameters_are_refused(tmp_path, damage):
    with open(CASE) as handle:
        record = json.load(handle)
    if damage == "missing":
        del record["parameters"]["rz"]
    elif damage == "nan":
        record["parameters"]["rz"] = float("nan")
    elif damage == "no_corner":
        del record["temp"]
    path = tmp_path / "p.json"
    text = json.dumps(record)
    path.write_text(text[:-20] if damage == "garbled" else text)
    with pytest.raises(MeasurementError):
        model_run.load_parameters(str(path))


def test_step_stimulus_of_the_step_bench():
    points, up, down, step, stop = model_bench.step_stimulus(decks.read_deck(model_bench.STEP_DECK))
    assert (up, down, step, stop) == pytest.approx((20e-6, 40e-6, 5e-9, 60e-6))
    assert points[0] == pytest.approx((0, 1e-4))
    assert max(current for _, current in points) == pytest.approx(1e-2)


@pytest.mark.parametrize("deck", [model_bench.STEP_DECK, model_bench.PSRR_DECK])
def test_model_testbench_matches_the_benches(deck):
    text = decks.read_deck(deck)
    assert re.search(r"^cl vout 0 (\S+)$", text, re.MULTILINE).group(1) == "50p"
    assert f"rsup supply vin {model_run.SUPPLY_RESISTANCE:g}" in text
    assert f"vref0 ref0 0 {model_run.REFERENCE:g}" in text
    assert "rref ref0 vref 10k" in text and model_run.REFERENCE_RESISTANCE == 10e3
    assert model_run.LOAD_CAPACITANCE == 50e-12


def test_transistor_deck_takes_the_signoff_netlist():
    deck = decks.read_deck(model_bench.STEP_DECK)
    regulator = decks.regulator_subcircuit()
    text = decks.transistor_deck(deck, "/h.spice", "/n.spice", regulator)
    assert ".include ../ip/ldo.sp" not in text
    assert text.splitlines()[0] == deck.splitlines()[0]
    assert ".include /h.spice\n.include /n.spice\n.subckt ldo vin vss vref vout sns" in text
    with pytest.raises(MeasurementError):
        decks.transistor_deck(deck.replace(".include ../ip/ldo.sp", ""), "/h", "/n", regulator)


def test_transistor_deck_makes_bench_includes_absolute(tmp_path):
    regulator = decks.regulator_subcircuit()
    deck = decks.read_deck(os.path.join(decks.BENCHES, "dc.sp"))
    text = decks.transistor_deck(deck, "/h.spice", "/n.spice", regulator)
    assert f".include {os.path.join(decks.BENCHES, 'bias_witness.sp')}" in text
    assert "\n.include bias_witness.sp" not in text
    with pytest.raises(MeasurementError):
        decks.transistor_deck(deck, "/h", "/n", regulator, benches=str(tmp_path))


def test_printed_values_must_be_single_and_numeric():
    assert ngspice.values("a = 1\nb = 2e-3\n", ["a", "b"]) == {"a": 1.0, "b": 2e-3}
    for log in ("a = 1\na = 2\nb = 1\n", "a = 1\n", "a = x\nb = 1\n"):
        with pytest.raises(MeasurementError):
            ngspice.values(log, ["a", "b"])


# the compiled model in ngspice

def test_model_pass_device_follows_the_fitted_law(tmp_path, osdi):
    params = model_run.load_parameters(CASE)
    for load in (1e-4, 1e-2):
        node = model_run.operating_point(params, str(tmp_path), load, osdi=osdi)
        assert node["vout"] == pytest.approx(1.0, abs=2e-3)
        assert node["fb"] == pytest.approx(0.6, abs=1e-3)
        current = load + node["vout"] / params["divider_resistance"]
        expected = gate_at_current(params, current, node["vin"], node["vout"], thermal_voltage(params["temp"]))
        assert node["vg"] == pytest.approx(expected, abs=2e-4)


def test_model_trim_code_moves_the_ratio(tmp_path, osdi):
    params = model_run.load_parameters(CASE)
    vout = {}
    for code in (0, 16, 31):
        vout[code] = model_run.operating_point(params, str(tmp_path), 1e-4, name=f"code{code}", osdi=osdi,
                                               trim_code=code)["vout"]
    # 0.6 / ratio at 16 steps above and 15 below: about -18.0 and +17.6 mV
    ratio, step = params["divider_ratio"], params["trim_step"]
    assert vout[0] - vout[16] == pytest.approx(vout[16] * (ratio / (ratio + 16 * step) - 1), abs=0.3e-3)
    assert vout[31] - vout[16] == pytest.approx(vout[16] * (ratio / (ratio - 15 * step) - 1), abs=0.3e-3)
    assert vout[0] < vout[16] < vout[31]


def test_model_step_and_rejection(tmp_path, osdi):
    # figures of this parameter set when it was written: 35.4 mV, 52.8 mV and 45.2 dB
    params = model_run.load_parameters(CASE)
    points, up, down, step, stop = model_bench.step_stimulus(decks.read_deck(model_bench.STEP_DECK))
    time, vout = model_run.run_load(params, str(tmp_path), points, stop, step, osdi=osdi)
    undershoot, overshoot = deviations(time, vout, up, down, stop)
    assert undershoot * 1e3 == pytest.approx(35.4, abs=0.5)
    assert overshoot * 1e3 == pytest.approx(52.8, abs=0.5)
    freq, out, supply, operating = model_run.run_psrr(params, str(tmp_path), 1e-2, osdi=osdi)
    rejection = -20 * np.log10(np.abs(np.interp(np.log10(1e5), np.log10(freq), np.abs(out / supply))))
    assert rejection == pytest.approx(45.2, abs=0.3)


def test_supply_capacitance_at_fb_opposes_the_supply_path(tmp_path, osdi):
    # vin pulls fb up through the trim switches' gates, and the loop then pulls vout down,
    # against the amplifier's own supply path, so the rejection at 100 kHz rises
    params = model_run.load_parameters(CASE)
    rejection = {}
    for supply in (0.0, 0.4e-12):
        changed = dict(params, divider_c_supply=supply)
        freq, out, vin, _ = model_run.run_psrr(changed, str(tmp_path), 1e-2, osdi=osdi)
        rejection[supply] = -20 * np.log10(np.abs(np.interp(np.log10(1e5), np.log10(freq), np.abs(out / vin))))
    assert rejection[0.4e-12] > rejection[0.0] + 3


def test_failed_model_run_is_refused(tmp_path, osdi):
    params = model_run.load_parameters(CASE)
    broken = dict(params, pass_beta=-1.0)
    with pytest.raises(MeasurementError):
        model_run.run_load(broken, str(tmp_path), [(0, 1e-4), (1e-6, 1e-4)], 2e-6, osdi=osdi)
    with pytest.raises(MeasurementError):
        model_run.run_load(params, str(tmp_path), [(0, 1e-4), (3e-6, 1e-4)], 2e-6, osdi=osdi)


def bench_environment(folder, header_text):
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text("* no cells\n")
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8",
               SIGNOFF_TEMP="27")
    return env


@pytest.mark.parametrize("case", ["no_environment", "failed_simulation"])
def test_bench_ends_non_zero(tmp_path, case):
    env = bench_environment(tmp_path, ".include /nonexistent/models.spice\n")
    if case == "no_environment":
        del env["SIGNOFF_HEADER"]
    result = subprocess.run([sys.executable, "-m", "revrail.model_bench"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "undershoot_err_pct" not in result.stdout
