"""Model-only ngspice runs of the Verilog-A regulator, with the whole-regulator testbench around it.

run_load is the entry point for any load waveform (the load step and long
load bursts alike), and load_parameters reads the fitted parameters that the
model bench leaves in its run folder.
"""

import json
import os
import re

import numpy as np

from . import ngspice
from .data import MeasurementError, read_table, require_complete
from .model_fit import PASS_PHI

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCE = os.path.join(ROOT, "model", "ldo.va")
MODEL_OSDI = os.path.join(ROOT, "build", "model", "ldo.osdi")

# fitted parameters of model/ldo.va
MODEL_PARAMETERS = (
    "input_offset", "tail_current", "gm_pair", "c_fb", "mirror_gm", "c_mir", "n1_bias", "r_n1", "c_n1",
    "m7_current", "m7_conductance", "m7_vsd", "gm_m6", "m6_conductance", "vg_bias", "c_vg", "m6_cgd",
    "supply_bias", "m7_supply_conductance", "m7_supply_capacitance", "n1_supply_conductance",
    "n1_supply_capacitance", "cc", "rz",
    "pass_vt0", "pass_n", "pass_beta", "pass_gamma", "pass_dibl", "pass_theta", "pass_lambda",
    "pass_cgs_weak", "pass_cgs_strong", "pass_cgd_weak", "pass_cgd_strong", "pass_cgb",
    "divider_ratio", "divider_resistance", "trim_step", "divider_c_top", "divider_c_supply", "divider_c_ground",
)
# shape constants that no block run sets
FIXED_PARAMETERS = {"pass_phi": PASS_PHI, "m6_floor": 0.05}
CORNER_KEYS = ("corner", "vdd", "temp")

# inner nodes of the OSDI instance, as ngspice names them
INNER = "n.xdut.nregulator#{}"

# The model, like the transistors, has a second operating point with vg far above its regulating
# value, so the runs that are judged start from the regulating vout, as the transistor benches do.
NODESET = ".nodeset v(vout)=1.0\n"

LOAD_CAPACITANCE = 50e-12
SUPPLY_RESISTANCE = 0.5
REFERENCE = 0.6
REFERENCE_RESISTANCE = 10e3

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    match = _NUMBER.match(text.strip())
    if not match:
        raise MeasurementError(f"'{text}' is not a SPICE number")
    scale = _SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def osdi_path():
    """The compiled model, refused when it is missing or older than model/ldo.va."""
    if not os.path.isfile(MODEL_OSDI):
        raise MeasurementError(f"{MODEL_OSDI} is missing: run make model")
    if os.path.getmtime(MODEL_OSDI) < os.path.getmtime(MODEL_SOURCE):
        raise MeasurementError(f"{MODEL_OSDI} is older than model/ldo.va: run make model")
    return MODEL_OSDI


def save_parameters(params, path, generator):
    record = {"generated_by": generator}
    record.update({key: params[key] for key in CORNER_KEYS})
    record["parameters"] = {name: float(params[name]) for name in MODEL_PARAMETERS}
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1)
        handle.write("\n")


def load_parameters(path):
    """Parameters written by save_parameters, flat, with the corner's name, supply and temperature."""
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    values = record.get("parameters", {})
    missing = [name for name in MODEL_PARAMETERS if name not in values] + \
              [key for key in CORNER_KEYS if key not in record]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    params = {name: float(values[name]) for name in MODEL_PARAMETERS}
    params.update({key: record[key] for key in CORNER_KEYS})
    if not all(np.isfinite(params[name]) for name in MODEL_PARAMETERS):
        raise MeasurementError(f"{path}: a parameter is not finite")
    return params


def model_subcircuit(params, trim_code=16):
    """The regulator as a subcircuit named ldo around the OSDI device, trimmed to TRIM_CODE."""
    missing = [name for name in MODEL_PARAMETERS if name not in params]
    if missing:
        raise MeasurementError(f"model parameters missing: {', '.join(missing)}")
    lines = [".subckt ldo vin vss vref vout sns", "nregulator vin vss vref vout sns ldo_model", ".model ldo_model ldo"]
    lines += [f"+ {name}={params[name]:.10g}" for name in MODEL_PARAMETERS]
    lines += [f"+ {name}={value:.10g}" for name, value in FIXED_PARAMETERS.items()]
    lines.append(f"+ trim_code={int(trim_code)}")
    lines.append(".ends ldo")
    return "\n".join(lines) + "\n"


def testbench(params, title, load, trim_code=16):
    """The whole-regulator testbench of benches/ around the model, with LOAD between vout and ground."""
    return (f"{title}\n.temp {params['temp']}\n.param vdd={params['vdd']}\n" + model_subcircuit(params, trim_code)
            + f"vsup supply 0 dc {{vdd}} ac 1\nrsup supply vin {SUPPLY_RESISTANCE}\n"
            + f"vref0 ref0 0 {REFERENCE}\nrref ref0 vref {REFERENCE_RESISTANCE:g}\n"
            + "xdut vin 0 vref vout vout ldo\n"
            + f"cl vout 0 {LOAD_CAPACITANCE:g}\n{load}\n")


def _control(osdi, body):
    return (".control\n" + f"pre_osdi {osdi}\n" + "set num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + body.strip() + "\n.endc\n.end\n")


def pwl_text(points):
    times = [time for time, _ in points]
    if len(points) < 2 or times[0] != 0 or any(b <= a for a, b in zip(times, times[1:])):
        raise MeasurementError("load points must start at t = 0 and rise in time")
    return "pwl(" + " ".join(f"{time:.9g} {current:.9g}" for time, current in points) + ")"


def run_load(params, folder, points, stop, step=5e-9, name="load", osdi=None):
    """Run the model with the load current given as (time, current) points; returns time and vout.

    STEP is the transient's print step. The run folder gets NAME.sp, NAME.log
    and NAME.dat. OSDI defaults to the model that make model builds.
    """
    if stop <= 0 or step <= 0 or step >= stop:
        raise MeasurementError("stop and step must be positive, and the step shorter than the run")
    if points[-1][0] > stop:
        raise MeasurementError("the load waveform runs past the stop time")
    deck = testbench(params, f"rev-rail model, load waveform {name}", f"iload vout 0 {pwl_text(points)}") + NODESET
    deck += _control(osdi or osdi_path(), f"save v(vout)\ntran {step:g} {stop:g}\nwrdata {name}.dat v(vout)")
    ngspice.run(deck, folder, name)
    table = read_table(os.path.join(folder, name + ".dat"), ["time", "v(vout)"])
    require_complete(table["time"], stop, os.path.join(folder, name + ".dat"))
    return table["time"], table["v(vout)"]


def run_psrr(params, folder, load, name="psrr", osdi=None):
    """AC run on the supply with a resistive load of LOAD amperes at 1.0 V.

    Returns the frequencies, v(vout) and v(vin), and the operating point's vout.
    """
    deck = testbench(params, "rev-rail model, supply rejection", f"rload vout 0 {1.0 / load:.9g}") + NODESET
    deck += _control(osdi or osdi_path(), "op\n"
                     'echo "vout_op_v = $&v(vout)"\n'
                     f"ac dec 20 1k 100meg\nwrdata {name}.dat v(vout) v(vin)")
    log = ngspice.run(deck, folder, name)
    vout = ngspice.values(log, ["vout_op_v"], os.path.join(folder, name + ".log"))["vout_op_v"]
    table = read_table(os.path.join(folder, name + ".dat"), ["frequency", "v(vout)", "v(vout)", "v(vin)", "v(vin)"])
    return (table["frequency"], table["v(vout)"] + 1j * table["v(vout).imag"],
            table["v(vin)"] + 1j * table["v(vin).imag"], vout)


def operating_point(params, folder, load, name="op", osdi=None, trim_code=16):
    """Node voltages of the model at a resistive load of LOAD amperes at 1.0 V."""
    nodes = {"vin": "vin", "vout": "vout", "vg": INNER.format("vg"), "n1": INNER.format("n1"), "fb": INNER.format("fb")}
    deck = testbench(params, "rev-rail model, operating point", f"rload vout 0 {1.0 / load:.9g}", trim_code)
    lines = ["op"] + [f'echo "{key}_v = $&v({node})"' for key, node in nodes.items()]
    deck += _control(osdi or osdi_path(), "\n".join(lines))
    log = ngspice.run(deck, folder, name)
    found = ngspice.values(log, [f"{key}_v" for key in nodes], os.path.join(folder, name + ".log"))
    return {key: found[f"{key}_v"] for key in nodes}
