"""Types out ip/ldo_ea.sp, whose units repeat too often to write by hand (python3 ip/ldo_ea.py)."""

import string
import sys
from pathlib import Path

from cards import NMOS, PMOS, mos

RESISTOR = "sky130_fd_pr__res_high_po w=1.41 l=49"

PAIR = (90, 0.17, 1)
MIRROR = (8.25, 1.2, 3)
SINK = (8.21, 1.2, 3)
SOURCE = (10, 1, 1)
TAIL_UNITS = 16
SECOND_STAGE_UNITS = 32
SINK_UNITS = 4


def suffixes(count):
    letters = string.ascii_lowercase
    names = list(letters) + [first + second for first in letters for second in letters]
    return names[:count]


def netlist():
    lines = ["* typed out by ip/ldo_ea.py, edit that file and rerun it", ".subckt ldo_ea vin vss vbp inm inp n1 vg", ""]

    lines.append("* input pair, four 90 um fingers a side at l 0.17 for a low threshold")
    lines += [mos(f"xm1{s}", "mir", "inm", "tail", "tail", PMOS, PAIR) for s in suffixes(4)]
    lines += [mos(f"xm2{s}", "n1", "inp", "tail", "tail", PMOS, PAIR) for s in suffixes(4)]
    lines += [mos(f"xdp{i}", "tail", "tail", "tail", "tail", PMOS, PAIR) + " $ end dummy" for i in (1, 2)]
    lines.append("")

    lines.append("* mirror load")
    lines.append("* The 11.6 kOhm source resistors hold gm3 near a third of gm1. Three short fingers a side keep the")
    lines.append("* device in moderate inversion, which gives back the gate voltage that the resistor takes from vsd1 at ff_hot.")
    lines.append(f"xr3 s3 vss vss {RESISTOR}")
    lines.append(mos("xm3", "mir", "mir", "s3", "vss", NMOS, MIRROR))
    lines.append(f"xr4 s4 vss vss {RESISTOR}")
    lines.append(mos("xm4", "n1", "mir", "s4", "vss", NMOS, MIRROR))
    lines += [mos(f"xdn{i}", "vss", "vss", "vss", "vss", NMOS, MIRROR) + " $ end dummy" for i in (1, 2)]
    lines.append("")

    lines.append("* second stage sink")
    lines.append("* The rule asks for four units equal to m4 with equal resistors. The unit width is corrected in the ldo_ea_m6 testbench.")
    for s in suffixes(SINK_UNITS):
        lines.append(f"xr6{s} s6{s} vss vss {RESISTOR}")
        lines.append(mos(f"xm6{s}", "vg", "n1", f"s6{s}", "vss", NMOS, SINK))
    lines.append("")

    lines.append("* resistor row ends")
    lines += [f"xrd{i} vss vss vss {RESISTOR} $ end dummy" for i in (1, 2)]
    lines.append("")

    lines.append("* tail source, 16 units of the bias mirror give 20 uA")
    lines += [mos(f"xm5{s}", "tail", "vbp", "vin", "vin", PMOS, SOURCE) for s in suffixes(TAIL_UNITS)]
    lines.append("")

    lines.append("* second stage source, 32 units give 40 uA")
    lines += [mos(f"xm7{s}", "vg", "vbp", "vin", "vin", PMOS, SOURCE) for s in suffixes(SECOND_STAGE_UNITS)]
    lines += [mos(f"xdu{i}", "vin", "vin", "vin", "vin", PMOS, SOURCE) + " $ end dummy" for i in (1, 2)]
    lines.append("")

    lines.append(".ends ldo_ea")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_suffix(".sp")
    target.write_text(netlist())
