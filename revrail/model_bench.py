"""Command bench model: the Verilog-A model against the transistors at one corner.

The model's parameters are fitted to fresh block runs, then the model and the
whole transistor-level regulator run the load step of benches/step.sp and the
supply rejection of benches/psrr.sp. The undershoot error is the model's
undershoot against the transistors', in percent.
"""

import os
import re

from . import model_blocks, model_run, ngspice
from .decks import read_deck, regulator_subcircuit, transistor_deck
from .data import MeasurementError, emit, main_guard, read_table, run_dir
from .operating import check_regulating
from .psrr import rejection_db
from .step import deviations

ROOT = model_run.ROOT
STEP_DECK = os.path.join(ROOT, "benches", "step.sp")
PSRR_DECK = os.path.join(ROOT, "benches", "psrr.sp")
PSRR_AT = 1e5
GENERATOR = "python3 -m revrail.model_bench (signoff bench model)"

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"not set: {', '.join(missing)}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise MeasurementError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"], vdd, temp


def step_stimulus(deck):
    """Load points, edges and the transient's step and stop time of benches/step.sp."""
    load = re.findall(r"^iload vout 0 pwl\(([^)]*)\)\s*$", deck, re.MULTILINE)
    tran = re.findall(r"^tran (\S+) (\S+)\s*$", deck, re.MULTILINE)
    if len(load) != 1 or len(tran) != 1:
        raise MeasurementError("benches/step.sp: no single pwl load or tran line")
    numbers = [model_run.spice_number(text) for text in load[0].split()]
    if len(numbers) % 2:
        raise MeasurementError("benches/step.sp: odd number of pwl values")
    points = list(zip(numbers[0::2], numbers[1::2]))
    rises = [a[0] for a, b in zip(points, points[1:]) if b[1] > a[1]]
    falls = [a[0] for a, b in zip(points, points[1:]) if b[1] < a[1]]
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise MeasurementError("benches/step.sp: the load does not rise once and then fall once")
    step, stop = (model_run.spice_number(text) for text in tran[0])
    return points, rises[0], falls[0], step, stop


def psrr_load(deck):
    found = re.findall(r"^\.param iload=(\S+)\s*$", deck, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError("benches/psrr.sp: no single .param iload")
    return model_run.spice_number(found[0])


def transistors(folder, header, netlist):
    """Undershoot, overshoot and rejection of the transistor-level regulator."""
    regulator = regulator_subcircuit()
    step_text = read_deck(STEP_DECK)
    _, up, down, _, stop = step_stimulus(step_text)
    ngspice.run(transistor_deck(step_text, header, netlist, regulator), folder, "step")
    table = read_table(os.path.join(folder, "step.dat"), ["time", "v(vout)"])
    undershoot, overshoot = deviations(table["time"], table["v(vout)"], up, down, stop)

    ngspice.run(transistor_deck(read_deck(PSRR_DECK), header, netlist, regulator), folder, "psrr")
    check_regulating(os.path.join(folder, "op.txt"))
    table = read_table(os.path.join(folder, "psrr.dat"), ["frequency", "v(vout)", "v(vout)", "v(vin)", "v(vin)"])
    rejection = rejection_db(table["frequency"], table["v(vout)"] + 1j * table["v(vout).imag"],
                             table["v(vin)"] + 1j * table["v(vin).imag"], PSRR_AT)
    return undershoot, overshoot, rejection


def model(folder, params):
    """Undershoot, overshoot and rejection of the Verilog-A model on the same testbenches."""
    points, up, down, step, stop = step_stimulus(read_deck(STEP_DECK))
    time, vout = model_run.run_load(params, folder, points, stop, step, name="step")
    undershoot, overshoot = deviations(time, vout, up, down, stop)
    freq, out, supply, operating = model_run.run_psrr(params, folder, psrr_load(read_deck(PSRR_DECK)))
    if abs(operating - 1.0) > 0.015:
        raise MeasurementError(f"model output {operating:.4f} V is outside the regulating band")
    return undershoot, overshoot, rejection_db(freq, out, supply, PSRR_AT)


def main():
    folder = run_dir()
    header, netlist, corner, vdd, temp = environment()
    model_run.osdi_path()
    params = model_blocks.characterise(os.path.join(folder, "blocks"), header, netlist, corner, vdd, temp)
    model_run.save_parameters(params, os.path.join(folder, "model_parameters.json"), GENERATOR)

    model_under, model_over, model_psrr = model(os.path.join(folder, "model"), params)
    transistor_under, transistor_over, transistor_psrr = transistors(os.path.join(folder, "transistors"),
                                                                     header, netlist)
    if transistor_under <= 0:
        raise MeasurementError("the transistors show no undershoot to compare with")

    emit("undershoot_err_pct", 100 * (model_under - transistor_under) / transistor_under)
    emit("model_undershoot_mv", model_under * 1e3)
    emit("transistor_undershoot_mv", transistor_under * 1e3)
    emit("model_overshoot_mv", model_over * 1e3)
    emit("transistor_overshoot_mv", transistor_over * 1e3)
    emit("model_psrr_100k_db", model_psrr)
    emit("transistor_psrr_100k_db", transistor_psrr)
    emit("pass_vgs_error_mv", params["pass_gate_error"] * 1e3)


if __name__ == "__main__":
    main_guard(main)
