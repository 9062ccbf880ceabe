import importlib.util
from pathlib import Path

IP = Path(__file__).resolve().parent.parent / "ip"


def load_generator():
    spec = importlib.util.spec_from_file_location("ldo_ea_generator", IP / "ldo_ea.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_ldo_ea_matches_its_generator():
    assert (IP / "ldo_ea.sp").read_text() == load_generator().netlist()


def test_unit_counts_follow_the_sizing_rule():
    text = load_generator().netlist()
    names = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    tail = sum(name.startswith("xm5") for name in names)
    second = sum(name.startswith("xm7") for name in names)
    sink = sum(name.startswith("xm6") for name in names)
    resistors = sum(name.startswith("xr") for name in names)
    assert (tail, second, sink) == (16, 32, 4)
    assert sink == 2 * second // tail
    assert resistors == sink + 2
