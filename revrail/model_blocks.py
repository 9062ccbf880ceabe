"""Block testbenches that give the Verilog-A model its parameters at one corner.

Every deck includes the corner's header and the blocks' netlist that signoff
writes, so ldo_ea is the extracted core. Inside ldo_ea only nets are probed,
because extraction renumbers its devices.
"""

import os

import numpy as np

from . import model_fit as fit
from . import ngspice
from .data import MeasurementError, read_table

VOUT = 1.0
VREF = 0.6
LIGHT_LOAD = 1e-4
FULL_LOAD = 1e-2
SUPPLY_RESISTANCE = 0.5

PASS_SOURCES = (0.95, 1.0, 1.05)
PASS_DRAIN_STEPS = (-0.15, 0.15)
PASS_CAP_CURRENTS = (5e-5, 1e-4, 3e-4, 1e-3, 3e-3, 1e-2, 15e-3)
PAIR_SPAN = 0.15

AC_LOW = 1e3
AC_SUPPLY = 1e5
AC_MID = 1e6
AC_DRIVES = ("vinm", "vn1", "vvg", "vsupply")


def _head(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n"


def _control(body):
    return (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + body.strip() + "\n.endc\n.end\n")


def _table(folder, name, columns):
    return read_table(os.path.join(folder, name), columns)


# pass device

def pass_dc_deck(header, netlist, vdd):
    runs = [(vs, vdd) for vs in PASS_SOURCES] + [(VOUT, vdd + step) for step in PASS_DRAIN_STEPS]
    lines = []
    for index, (vs, supply) in enumerate(runs):
        lines += [f"alter vhold dc = {vs}", f"alter vsupply dc = {supply}",
                  "dc vgate 0.3 1.8 2m", f"wrdata pass_{index}.dat v(vin) v(vout) i(vhold)"]
    return (_head("ldo_pass gate sweeps for the model", header, netlist)
            + f"vsupply supply 0 {vdd}\nrsupply supply vin {SUPPLY_RESISTANCE}\n"
            + "vgate vg 0 1.0\nvhold vout 0 1.0\nxpass vin vg vout 0 ldo_pass\n"
            + _control("\n".join(lines))), len(runs)


def pass_cap_deck(header, netlist, vdd, gates):
    # Each capacitance comes from the current of the source on its far terminal, so the
    # gate source's own phase does not enter.
    lines = []
    for index, gate in enumerate(gates):
        lines += [f"alter vgate dc = {gate:.6f}", "ac lin 1 1meg 1meg",
                  "let w = 2*pi*1e6",
                  f"let cgs_{index} = imag(i(vhold))/w", f"let cgd_{index} = imag(i(vsupply))/w",
                  f"let cgb_{index} = imag(i(vbulk))/w",
                  f'echo "cgs_{index} = $&cgs_{index}"', f'echo "cgd_{index} = $&cgd_{index}"',
                  f'echo "cgb_{index} = $&cgb_{index}"']
    return (_head("ldo_pass gate capacitances for the model", header, netlist)
            + f"vsupply vin 0 {vdd}\nvgate vg 0 dc 1.0 ac 1\nvhold vout 0 {VOUT}\nvbulk bulk 0 0\n"
            + "xpass vin vg vout bulk ldo_pass\n"
            + _control("\n".join(lines)))


def characterise_pass(folder, header, netlist, vdd, ut, divider_current):
    deck, count = pass_dc_deck(header, netlist, vdd)
    ngspice.run(deck, folder, "pass_dc")
    sweeps = []
    for index in range(count):
        table = _table(folder, f"pass_{index}.dat", ["v-sweep", "v(vin)", "v(vout)", "i(vhold)"])
        sweeps.append({"vg": table["v-sweep"], "vd": table["v(vin)"], "vs": table["v(vout)"],
                       "current": table["i(vhold)"]})
    params = fit.fit_pass(sweeps, ut)

    gates = [fit.gate_at_current(params, current, vdd, VOUT, ut) for current in PASS_CAP_CURRENTS]
    log = ngspice.run(pass_cap_deck(header, netlist, vdd, gates), folder, "pass_cap")
    names = [f"{kind}_{index}" for index in range(len(gates)) for kind in ("cgs", "cgd", "cgb")]
    caps = ngspice.values(log, names, os.path.join(folder, "pass_cap.log"))
    for kind in ("cgs", "cgd"):
        values = [caps[f"{kind}_{index}"] for index in range(len(gates))]
        weak, strong = fit.fit_gate_capacitance(params, gates, vdd, VOUT, values, ut)
        params[f"pass_{kind}_weak"] = weak
        params[f"pass_{kind}_strong"] = strong
    cgb = np.array([caps[f"cgb_{index}"] for index in range(len(gates))])
    if np.any(cgb <= 0):
        raise fit.FitError("pass gate-bulk capacitance is not positive")
    params["pass_cgb"] = float(cgb.mean())
    params["vg_light"] = fit.gate_at_current(params, LIGHT_LOAD + divider_current, vdd, VOUT, ut)
    params["vg_full"] = fit.gate_at_current(params, FULL_LOAD + divider_current, vdd, VOUT, ut)
    return params


# divider and compensation

def divider_deck(header, netlist, vdd):
    """ldo_div with ldo_trim at codes 16, 0 and 31, for the ratio at code 16 and the step."""
    pins = " ".join(f"pin{bit}" for bit in reversed(range(5)))
    sources = "".join(f"vpin{bit} pin{bit} 0 {vdd if bit == 4 else 0}\n" for bit in range(5))
    body = "op\nlet ratio = v(fb)/v(sns)\nlet resistance = v(sns)/(-i(vsense))\n"
    body += 'echo "divider_ratio = $&ratio"\necho "divider_resistance = $&resistance"\n'
    for name, code in (("top", 0), ("bottom", 31)):
        body += "".join(f"alter vpin{bit} dc = {vdd if (code >> bit) & 1 else 0}\n" for bit in range(5))
        body += f'op\nlet ratio_{name} = v(fb)/v(sns)\necho "ratio_{name} = $&ratio_{name}"\n'
    return (_head("ldo_div and ldo_trim ratio, resistance and trim step for the model", header, netlist)
            + f"vsense sns 0 {VOUT}\nvsupply vin 0 {vdd}\n{sources}"
            + f"xdiv sns th tl 0 ldo_div\nxtrim vin 0 th tl {pins} fb vin 0 ldo_trim\n" + _control(body))


def divider_ac_deck(header, netlist, vdd, ratio):
    """fb held at its own voltage, and the current into it with sns, vin and fb each driven in turn."""
    pins = " ".join(f"pin{bit}" for bit in reversed(range(5)))
    sources = "".join(f"vpin{bit} pin{bit} 0 {vdd if bit == 4 else 0}\n" for bit in range(5))
    body = ""
    for name, drive in (("sns", "vsense"), ("vin", "vsupply"), ("fb", "vhold")):
        body += "".join(f"alter {source} ac = {1 if source == drive else 0}\n"
                        for source in ("vsense", "vsupply", "vhold"))
        body += f"ac lin 1 {AC_MID:g} {AC_MID:g}\n"
        body += f'let c_{name} = imag(i(vhold))/(2*pi*{AC_MID:g})\necho "c_{name} = $&c_{name}"\n'
    return (_head("ldo_div and ldo_trim capacitances at fb for the model", header, netlist)
            + f"vsense sns 0 dc {VOUT} ac 0\nvsupply vin 0 dc {vdd} ac 0\nvhold fb 0 dc {VOUT * ratio:.6g} ac 0\n"
            + sources + f"xdiv sns th tl 0 ldo_div\nxtrim vin 0 th tl {pins} fb vin 0 ldo_trim\n" + _control(body))


def characterise_divider(folder, header, netlist, vdd):
    log = ngspice.run(divider_deck(header, netlist, vdd), folder, "divider")
    names = ["divider_ratio", "divider_resistance", "ratio_top", "ratio_bottom"]
    values = ngspice.values(log, names, os.path.join(folder, "divider.log"))
    if not (0 < values["divider_ratio"] < 1 and values["divider_resistance"] > 0):
        raise fit.FitError(f"divider ratio {values['divider_ratio']:g} or resistance is out of range")
    step = (values["ratio_top"] - values["ratio_bottom"]) / 31
    if not 0 < step < 0.01:
        raise fit.FitError(f"trim step {step:g} of the ratio is out of range")
    log = ngspice.run(divider_ac_deck(header, netlist, vdd, values["divider_ratio"]), folder, "divider_ac")
    caps = ngspice.values(log, ["c_sns", "c_vin", "c_fb"], os.path.join(folder, "divider_ac.log"))
    # vhold takes the current that sns and vin push into fb, and gives the current that fb draws
    top, supply, total = caps["c_sns"], caps["c_vin"], -caps["c_fb"]
    ground = total - top - supply
    if min(top, supply, ground) < 0:
        raise fit.FitError(f"divider capacitances {top:g}, {supply:g}, {ground:g} F: one is negative")
    return {"divider_ratio": values["divider_ratio"], "divider_resistance": values["divider_resistance"],
            "trim_step": step, "divider_c_top": top, "divider_c_supply": supply, "divider_c_ground": ground}


def compensation_deck(header, netlist, n1, vg):
    # The current into vg is that of the series branch alone, because the parasitics go to vss.
    return (_head("ldo_comp series branch for the model", header, netlist)
            + f"vn1 n1 0 dc {n1:.6f} ac 1\nvvg vg 0 dc {vg:.6f} ac 0\nxcomp n1 vg 0 ldo_comp\n"
            + _control("ac dec 10 100k 10meg\nwrdata comp.dat i(vvg)"))


def characterise_compensation(folder, header, netlist, n1, vg):
    ngspice.run(compensation_deck(header, netlist, n1, vg), folder, "comp")
    table = _table(folder, "comp.dat", ["frequency", "i(vvg)", "i(vvg)"])
    current = fit.at_frequency(table["frequency"], table["i(vvg)"] + 1j * table["i(vvg).imag"], AC_MID)
    rz, cc = fit.series_rc(1 / current, AC_MID)
    return {"rz": rz, "cc": cc}


# error amplifier

def _amplifier(header, netlist, vdd, title):
    return (_head(title, header, netlist)
            + f"vsupply vin 0 dc {vdd} ac 0\nxbias vin 0 vbp vin 0 ldo_bias\n"
            + "vea vin vin_ea 0\nxea vin_ea 0 vbp inm inp n1 vg ldo_ea\n")


def sink_deck(header, netlist, vdd, vg):
    return (_amplifier(header, netlist, vdd, "ldo_ea second stage for the model")
            + f"vinp inp 0 {VREF}\nvinm inm 0 {VREF}\nvn1 n1 0 0\nvvg vg 0 {vg:.6f}\n"
            + _control("dc vn1 0 1.2 1m\nwrdata sink.dat i(vvg) i(vea)"))


def amplifier_deck(header, netlist, vdd, vg, n1):
    # The small-signal runs sit at zero differential input, within the offset (tens of
    # microvolts) of the balance, which moves the pair's current by nanoamperes.
    sweeps = f"""
* pair, differential with the common mode held, n1 held at the balance
dc vdiff {-PAIR_SPAN} {PAIR_SPAN} 0.5m
wrdata pair.dat i(vn1) v(xea.mir)

* vg conductance with M6 at its bias and with M6 off
dc vvg {vg - 0.1:.6f} {vg + 0.1:.6f} 2m
wrdata vg_on.dat i(vvg)
alter vn1 dc = 0
dc vvg {vg - 0.1:.6f} {vg + 0.1:.6f} 2m
wrdata vg_off.dat i(vvg)
alter vn1 dc = {n1:.6f}
"""
    small = ["* small signal, one source driven at a time"]
    for drive in AC_DRIVES:
        small += [f"alter {drive} ac = 1", "ac dec 10 1k 100meg",
                  f"wrdata ac_{drive}.dat i(vn1) i(vvg) i(vinm)", f"alter {drive} ac = 0"]
    return (_amplifier(header, netlist, vdd, "ldo_ea characterisation for the model")
            + f"vdiff diff 0 dc 0\nvcm cm 0 dc {VREF}\n"
            + "binm inm_dc 0 v = v(cm) + v(diff)/2\nbinp inp_dc 0 v = v(cm) - v(diff)/2\n"
            + "vinm inm inm_dc dc 0 ac 0\nvinp inp inp_dc dc 0 ac 0\n"
            + f"vn1 n1 0 dc {n1:.6f} ac 0\nvvg vg 0 dc {vg:.6f} ac 0\n"
            + _control(sweeps + "\n".join(small)))


def _admittances(folder, drive):
    """Currents of the n1, vg and inm sources with DRIVE at 1 V AC, as functions of frequency."""
    columns = ["frequency", "i(vn1)", "i(vn1)", "i(vvg)", "i(vvg)", "i(vinm)", "i(vinm)"]
    table = _table(folder, f"ac_{drive}.dat", columns)

    def at(name, freq):
        return fit.at_frequency(table["frequency"], table[name] + 1j * table[name + ".imag"], freq)
    return at


def characterise_amplifier(folder, header, netlist, vdd, vg):
    # The balance is where M6 takes exactly M7's current at vg, and where the pair then gives n1
    # no current. Each is found with its node held, because with n1 free the sweep barely converges.
    ngspice.run(sink_deck(header, netlist, vdd, vg), folder, "sink")
    sink = _table(folder, "sink.dat", ["v-sweep", "i(vvg)", "i(vea)"])
    n1 = fit.zero_crossing(sink["v-sweep"], sink["i(vvg)"], "second-stage sweep")
    params = {"n1_bias": n1, "vg_bias": vg, "m7_vsd": vdd - vg, "supply_bias": vdd}

    # with n1 at 0 V M6 is off, so vg's source takes all of M7 and the rest of the core's supply is the tail
    if sink["v-sweep"][0] != 0 or sink["i(vvg)"][0] <= 0:
        raise fit.FitError("no M7 current at vg with M6 off")
    params["m7_current"] = float(sink["i(vvg)"][0])
    params["tail_current"] = float(sink["i(vea)"][0] - sink["i(vvg)"][0])
    params["gm_m6"] = -fit.slope_at(sink["v-sweep"], sink["i(vvg)"], n1, 0.01)

    ngspice.run(amplifier_deck(header, netlist, vdd, vg, n1), folder, "amplifier")
    pair = _table(folder, "pair.dat", ["v-sweep", "i(vn1)", "v(xea.mir)"])
    params["input_offset"] = fit.zero_crossing(pair["v-sweep"], pair["i(vn1)"], "pair sweep")
    params["gm_pair"] = fit.fit_pair(pair["v-sweep"], pair["i(vn1)"], params["tail_current"], params["input_offset"])
    mir = float(np.interp(params["input_offset"], pair["v-sweep"], pair["v(xea.mir)"]))
    params["mirror_gm"] = -0.5 * fit.slope_at(pair["v(xea.mir)"], pair["i(vn1)"], mir, 0.01)

    on = _table(folder, "vg_on.dat", ["v-sweep", "i(vvg)"])
    off = _table(folder, "vg_off.dat", ["v-sweep", "i(vvg)"])
    params["m7_conductance"] = -fit.slope_at(off["v-sweep"], off["i(vvg)"], vg, 0.02)
    params["m6_conductance"] = -fit.slope_at(on["v-sweep"], on["i(vvg)"], vg, 0.02) - params["m7_conductance"]

    # A source's current flows from its + node through it, so the current that the core draws
    # from a driven source is -i.
    inm_drive = _admittances(folder, "vinm")
    params["f_mirror"] = fit.mirror_pole(inm_drive("i(vn1)", AC_LOW).real, inm_drive("i(vn1)", AC_MID), AC_MID)
    params["c_mir"] = params["mirror_gm"] / (2 * np.pi * params["f_mirror"])
    _, params["c_fb"] = fit.conductance_capacitance(-inm_drive("i(vinm)", AC_MID), AC_MID)

    n1_drive = _admittances(folder, "vn1")
    conductance, _ = fit.conductance_capacitance(-n1_drive("i(vn1)", AC_LOW), AC_LOW)
    if conductance <= 0:
        raise fit.FitError("n1 conductance is not positive")
    params["r_n1"] = 1 / conductance
    _, params["m6_cgd"] = fit.conductance_capacitance(n1_drive("i(vvg)", AC_MID), AC_MID)
    _, c_n1_total = fit.conductance_capacitance(-n1_drive("i(vn1)", AC_MID), AC_MID)
    params["c_n1"] = c_n1_total - params["m6_cgd"]

    vg_drive = _admittances(folder, "vvg")
    _, c_vg_total = fit.conductance_capacitance(-vg_drive("i(vvg)", AC_MID), AC_MID)
    params["c_vg"] = c_vg_total - params["m6_cgd"]

    # supply paths at the frequency of the rejection row
    supply_drive = _admittances(folder, "vsupply")
    conductance, params["m7_supply_capacitance"] = fit.conductance_capacitance(
        supply_drive("i(vvg)", AC_SUPPLY), AC_SUPPLY)
    params["m7_supply_conductance"] = conductance - params["m7_conductance"]
    params["n1_supply_conductance"], params["n1_supply_capacitance"] = fit.conductance_capacitance(
        supply_drive("i(vn1)", AC_SUPPLY), AC_SUPPLY)
    return params


# the regulator

def characterise(folder, header, netlist, corner, vdd, temp):
    """Every model parameter at one corner, from fresh runs of the blocks in FOLDER."""
    ut = fit.thermal_voltage(temp)
    params = {"corner": corner, "vdd": vdd, "temp": temp}
    params.update(characterise_divider(folder, header, netlist, vdd))
    params.update(characterise_pass(folder, header, netlist, vdd, ut, VOUT / params["divider_resistance"]))

    # the amplifier is linearised midway between the gate voltages of the two loads
    vg = (params["vg_light"] + params["vg_full"]) / 2
    params.update(characterise_amplifier(folder, header, netlist, vdd, vg))
    params.update(characterise_compensation(folder, header, netlist, params["n1_bias"], vg))
    return params
