import os

import pytest

from revrail import views

CASES = os.path.join(os.path.dirname(__file__), "cases")
PORTS = ["vin", "vss", "vref", "vout", "sns", "en", "trim4", "trim3", "trim2", "trim1", "trim0"]


def case(name):
    return os.path.join(CASES, name)


def test_macro_views_agree(tmp_path):
    reference = views.subcircuit_ports(views.SUBCIRCUIT)
    ordered = {
        "ip/ldo.v": views.module_ports(views.VERILOG, tmp_path),
        "tests/cases/ldo_instance.sch": views.schematic_nets(views.SCHEMATIC, tmp_path),
    }
    unordered = {"build/layout/ldo.lef": views.lef_pins(views.LEF)}
    assert views.mismatches(reference, ordered, unordered) == []


# subcircuit
def test_subcircuit_ports_across_continuation_lines():
    assert views.subcircuit_ports(case("ldo_ports.sp"), "ldo_split") == ["vin", "vss", "vref", "vout", "sns", "en"]


def test_subcircuit_absent_or_garbled_is_refused():
    with pytest.raises(views.ViewError, match="no .subckt ldo"):
        views.subcircuit_ports(case("ldo_ports.sp"))
    with pytest.raises(views.ViewError, match="cannot read port 'vin,'"):
        views.subcircuit_ports(case("ldo_ports.sp"), "ldo_garbled")
    with pytest.raises(views.ViewError, match="missing"):
        views.subcircuit_ports(case("absent.sp"))


# verilog
def test_swapped_module_ports_are_a_mismatch(tmp_path):
    ports = views.module_ports(case("ldo_variants.v"), tmp_path)
    assert ports[2:4] == ["vout", "vref"]
    assert views.mismatches(PORTS, {"ldo_variants.v": ports}, {}) != []


def test_bus_garbled_or_absent_module_is_refused(tmp_path):
    with pytest.raises(views.ViewError, match="port trim of module ldo_bus is 5 bits wide"):
        views.module_ports(case("ldo_variants.v"), tmp_path, "ldo_bus")
    with pytest.raises(views.ViewError, match="no module ldo_top"):
        views.module_ports(case("ldo_variants.v"), tmp_path, "ldo_top")
    with pytest.raises(views.ViewError, match="yosys ended with status"):
        views.module_ports(case("ldo_garbled.v"), tmp_path)


# schematic
def test_missing_symbol_is_refused(tmp_path):
    netlist = views.netlist_schematic(case("ldo_instance_missing.sch"), tmp_path)
    with pytest.raises(views.ViewError, match="IS MISSING"):
        views.instance_nets(netlist)
    with pytest.raises(views.ViewError, match="missing"):
        views.netlist_schematic(case("absent.sch"), tmp_path)


# lef
def test_lef_pins_of_the_named_macro_only():
    assert sorted(views.lef_pins(case("ldo_pins.lef"))) == sorted(PORTS)
    assert views.lef_pins(case("ldo_pins.lef"), "ldo_div") == ["sns", "vss"]
    assert views.mismatches(PORTS, {}, {"lef": views.lef_pins(case("ldo_pins.lef"))}) == []


def test_wrong_and_missing_lef_pins_are_a_mismatch():
    found = views.mismatches(PORTS, {}, {"lef": views.lef_pins(case("ldo_pins_wrong.lef"))})
    assert found == ["lef has extra vdd and lacks vin trim0"]


def test_garbled_or_absent_lef_is_refused():
    with pytest.raises(views.ViewError, match=r"ldo_pins_garbled.lef:\d+: no ';' before END"):
        views.lef_pins(case("ldo_pins_garbled.lef"))
    with pytest.raises(views.ViewError, match="no MACRO ldo_top"):
        views.lef_pins(case("ldo_pins.lef"), "ldo_top")
    with pytest.raises(views.ViewError, match="missing"):
        views.lef_pins(case("absent.lef"))
