import importlib.util
import re
import sys
from pathlib import Path

IP = Path(__file__).resolve().parent.parent / "ip"
# the generators import their shared device cards from ip/
sys.path.insert(0, str(IP))


def load_generator(name="ldo_ea"):
    spec = importlib.util.spec_from_file_location(f"{name}_generator", IP / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_ldo_ea_matches_its_generator():
    assert (IP / "ldo_ea.sp").read_text() == load_generator().netlist()


def test_committed_ldo_trim_matches_its_generator():
    assert (IP / "ldo_trim.sp").read_text() == load_generator("ldo_trim").netlist()


def test_trim_tree_reaches_every_segment_node_once():
    text = load_generator("ldo_trim").netlist()
    switches = [line.split() for line in text.splitlines() if line.startswith("xsw")]
    assert len(switches) == 62
    level_one = sorted(fields[3] for fields in switches if fields[0].startswith("xsw1_"))
    assert level_one == sorted(["th"] + [f"t{j}" for j in range(1, 32)])
    assert sum(1 for fields in switches if fields[1] == "fb") == 2


def test_unit_counts_follow_the_sizing_rule():
    text = load_generator().netlist()
    names = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    tail = sum(name.startswith("xm5") for name in names)
    second = sum(name.startswith("xm7") for name in names)
    sink = sum(name.startswith("xm6") for name in names)
    resistors = sum(name.startswith(("xr3", "xr4", "xr6")) for name in names)
    dummies = sum(name.startswith("xrd") for name in names)
    assert (tail, second, sink) == (16, 32, 4)
    assert sink == 2 * second // tail
    assert resistors == sink + 2
    assert dummies == 2


def device_lines(text, prefix):
    return [line.split(None, 1)[1] for line in text.splitlines() if line.startswith(prefix)]


def test_filter_testbench_copies_the_bias_filter():
    bias = (IP / "ldo_bias.sp").read_text()
    bench = (IP.parent / "benches" / "blocks" / "ldo_bias_filter.sp").read_text()
    units = device_lines(bias, "xcf")
    assert len(units) >= 36
    assert device_lines(bench, "xu") == units


SPECIFIED = {"nfet_01v8", "pfet_01v8", "nfet_03v3_nvt", "res_high_po", "cap_mim_m3_1"}
DEVICE = re.compile(r"\b(?:sky130_fd_pr__)?([np]fet_[0-9a-z_]+|res_[0-9a-z]+_po|cap_[0-9a-z_]+)")


def test_only_the_specified_devices():
    sources = sorted(IP.glob("*.sp")) + sorted(IP.glob("*.py")) + sorted((IP.parent / "layout").glob("*.tcl"))
    found = {match for path in sources for match in DEVICE.findall(path.read_text())}
    assert found and found <= SPECIFIED, sorted(found - SPECIFIED)
    assert not [path.name for path in sources if re.search(r"_[lh]vt\b", path.read_text())]


def test_device_pattern_catches_threshold_variants():
    assert set(DEVICE.findall("xm1 d g s b sky130_fd_pr__nfet_01v8_lvt w=1")) == {"nfet_01v8_lvt"}
    assert set(DEVICE.findall("set nmos_device pfet_01v8_hvt")) == {"pfet_01v8_hvt"}
