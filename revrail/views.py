"""Port lists of the ldo macro as each integration view gives them."""

import json
import os
import re
import shlex
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "ldo"
SUBCIRCUIT = os.path.join(ROOT, "ip", "ldo.sp")
VERILOG = os.path.join(ROOT, "ip", "ldo.v")
SYMBOLS = os.path.join(ROOT, "ip")
SCHEMATIC = os.path.join(ROOT, "tests", "cases", "ldo_instance.sch")
LEF = os.path.join(ROOT, "build", "layout", "ldo.lef")

_NODE = re.compile(r"^[A-Za-z0-9_][A-Za-z0-9_.#\[\]<>]*$")
_MISSING_SYMBOL = re.compile(r"^\*.*\bIS MISSING\b", re.MULTILINE)
_SECTIONS = ("MACRO", "PIN", "PORT", "OBS")


class ViewError(Exception):
    """A view whose port list cannot be read."""


def _read(path):
    if not os.path.isfile(path):
        raise ViewError(f"{path}: missing")
    with open(path) as handle:
        return handle.read()


def _spice_lines(text):
    """Logical lines of a SPICE file as (line number, text), continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def subcircuit_ports(path, cell=CELL):
    """Ports of .subckt CELL in a SPICE file, in order."""
    found = []
    lines = _spice_lines(_read(path))
    for index, (number, line) in enumerate(lines):
        words = line.split()
        if words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise ViewError(f"{path}:{number}: .subckt without a name")
        if words[1].lower() == cell.lower():
            found.append((index, number, words[2:]))
    if not found:
        raise ViewError(f"{path}: no .subckt {cell}")
    if len(found) > 1:
        raise ViewError(f"{path}: .subckt {cell} is defined {len(found)} times")
    index, number, words = found[0]

    ports = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        if not _NODE.match(word):
            raise ViewError(f"{path}:{number}: cannot read port '{word}' of .subckt {cell}")
        ports.append(word)
    if not ports:
        raise ViewError(f"{path}:{number}: .subckt {cell} has no ports")
    if len(set(ports)) != len(ports):
        raise ViewError(f"{path}:{number}: .subckt {cell} repeats a port")
    if not any(line.split()[0].lower() == ".ends" for _, line in lines[index + 1:]):
        raise ViewError(f"{path}: .subckt {cell} has no .ends")
    return ports


def module_ports(path, folder, module=CELL):
    """Ports of MODULE as yosys reads the Verilog file, in declared order."""
    _read(path)
    os.makedirs(folder, exist_ok=True)
    output = os.path.join(folder, module + ".json")
    if os.path.exists(output):
        os.remove(output)

    # the source is a file argument and the output is named relative to the run folder, so that
    # neither path goes through the yosys command parser, which splits at spaces
    command = ["yosys", "-q", "-f", "verilog -lib", os.path.abspath(path), "-p", f"write_json {module}.json"]
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=120)
    except FileNotFoundError:
        raise ViewError("yosys is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ViewError(f"{path}: yosys ran past 120 s") from None
    if result.returncode != 0:
        message = (result.stderr or result.stdout).strip().splitlines()
        raise ViewError(f"{path}: yosys ended with status {result.returncode}: {message[-1] if message else ''}")
    try:
        modules = json.loads(_read(output))["modules"]
    except (ValueError, KeyError) as error:
        raise ViewError(f"{output}: not a yosys netlist ({error})") from None
    if module not in modules:
        raise ViewError(f"{path}: no module {module}")

    # write_json lists the ports by port index, which is the order of the module header
    ports = []
    for name, port in modules[module].get("ports", {}).items():
        if len(port.get("bits", [])) != 1:
            raise ViewError(f"{path}: port {name} of module {module} is {len(port.get('bits', []))} bits wide")
        ports.append(name)
    if not ports:
        raise ViewError(f"{path}: module {module} has no ports")
    return ports


def netlist_schematic(path, folder, symbols=SYMBOLS):
    """Write the spice netlist of an xschem schematic into FOLDER and return its path."""
    _read(path)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ViewError("PDK_ROOT is not set")
    rcfile = os.path.join(pdk, "sky130A", "libs.tech", "xschem", "xschemrc")
    _read(rcfile)
    os.makedirs(folder, exist_ok=True)

    # the symbol folder goes first in the search path, ahead of the PDK and xschem libraries, and is
    # passed through the environment so that a clone path with spaces or braces is not parsed by tcl
    command = ["xschem", "-q", "-x", "-n", "-s", "-o", os.path.abspath(folder), "--rcfile", rcfile,
               "--tcl", "set XSCHEM_LIBRARY_PATH $env(REVRAIL_SYMBOLS):$XSCHEM_LIBRARY_PATH",
               os.path.abspath(path)]
    environment = dict(os.environ, REVRAIL_SYMBOLS=os.path.abspath(symbols))
    netlist = os.path.join(folder, os.path.splitext(os.path.basename(path))[0] + ".spice")
    if os.path.exists(netlist):
        os.remove(netlist)
    try:
        result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise ViewError("xschem is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ViewError(f"{path}: xschem ran past 120 s") from None

    # xschem 3.4.7 exits with status 10 when a net has input pins only, so every net of the schematic has a port pin
    if result.returncode != 0:
        raise ViewError(f"{path}: xschem ended with status {result.returncode}")
    if not os.path.isfile(netlist):
        raise ViewError(f"{path}: xschem wrote no {netlist}")
    return netlist


def instance_nets(path, cell=CELL):
    """Nets of the one instance line in an xschem netlist, in the symbol's pin order."""
    text = _read(path)
    missing = _MISSING_SYMBOL.search(text)
    if missing:
        raise ViewError(f"{path}: xschem reports '{missing.group(0).lstrip('* ').strip()}'")
    instances = [(number, line) for number, line in _spice_lines(text) if not line.startswith(".")]
    if len(instances) != 1:
        raise ViewError(f"{path}: {len(instances)} instance lines, not one")
    number, line = instances[0]
    words = line.split()
    if words[0][0].lower() != "x" or len(words) < 3 or words[-1] != cell:
        raise ViewError(f"{path}:{number}: not an instance of {cell}: {line}")
    nets = words[1:-1]
    for net in nets:
        if not _NODE.match(net):
            raise ViewError(f"{path}:{number}: cannot read net '{net}'")
    return nets


def schematic_nets(path, folder, symbols=SYMBOLS, cell=CELL):
    return instance_nets(netlist_schematic(path, folder, symbols), cell)


def _lef_tokens(path):
    tokens = []
    for number, line in enumerate(_read(path).splitlines(), 1):
        try:
            words = shlex.split(line, comments=True, posix=False)
        except ValueError:
            raise ViewError(f"{path}:{number}: cannot parse: {line.strip()}") from None
        tokens += [(word, number) for word in words]
    return tokens


def lef_macro(path, macro=CELL):
    """SIZE of MACRO in a LEF file and its pins, each with DIRECTION, USE and the RECTs of its PORTs."""
    tokens = _lef_tokens(path)
    starts = [index for index in range(len(tokens) - 1)
              if tokens[index][0] == "MACRO" and tokens[index + 1][0] == macro]
    if not starts:
        raise ViewError(f"{path}: no MACRO {macro}")
    if len(starts) > 1:
        raise ViewError(f"{path}: MACRO {macro} is defined {len(starts)} times")
    position = starts[0] + 2

    def take():
        nonlocal position
        if position >= len(tokens):
            raise ViewError(f"{path}: MACRO {macro} ends before its END {macro}")
        position += 1
        return tokens[position - 1]

    def statement(first):
        # a section keyword inside a statement means that a semicolon or an END is missing
        word, number = first
        if word in _SECTIONS:
            raise ViewError(f"{path}:{number}: {word} out of place")
        words = [word]
        while word != ";":
            word, number = take()
            if word in _SECTIONS or word == "END":
                raise ViewError(f"{path}:{number}: no ';' before {word}")
            words.append(word)
        return words[:-1], number

    def numbers(words, count, number):
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != count:
            raise ViewError(f"{path}:{number}: cannot read {' '.join(words)}")
        return values

    def block(rects=None):
        layer = None
        while True:
            word, number = take()
            if word == "END":
                return
            words, number = statement((word, number))
            if rects is None:
                continue
            if words[0] == "LAYER" and len(words) == 2:
                layer = words[1]
            elif words[0] == "RECT":
                if layer is None:
                    raise ViewError(f"{path}:{number}: RECT before any LAYER")
                rects.append((layer, *numbers(words[1:], 4, number)))

    size = None
    pins = {}
    while True:
        word, number = take()
        if word == "PIN":
            name, number = take()
            if name in pins:
                raise ViewError(f"{path}:{number}: PIN {name} appears twice")
            pin = {"direction": "", "use": "", "rects": []}
            while True:
                word, number = take()
                if word == "PORT":
                    block(pin["rects"])
                elif word == "END":
                    end, number = take()
                    if end != name:
                        raise ViewError(f"{path}:{number}: PIN {name} closed by END {end}")
                    break
                else:
                    words, number = statement((word, number))
                    if words[0] in ("DIRECTION", "USE") and len(words) == 2:
                        pin[words[0].lower()] = words[1]
            pins[name] = pin
        elif word == "OBS":
            block()
        elif word == "END":
            end, number = take()
            if end != macro:
                raise ViewError(f"{path}:{number}: MACRO {macro} closed by END {end}")
            break
        else:
            words, number = statement((word, number))
            if words[0] == "SIZE":
                if len(words) != 4 or words[2] != "BY":
                    raise ViewError(f"{path}:{number}: cannot read {' '.join(words)}")
                size = tuple(numbers([words[1], words[3]], 2, number))
    if not pins:
        raise ViewError(f"{path}: MACRO {macro} has no PIN")
    if size is None:
        raise ViewError(f"{path}: MACRO {macro} has no SIZE")
    return {"size": size, "pins": pins}


def lef_pins(path, macro=CELL):
    """Names of the PIN sections of MACRO in a LEF file."""
    return list(lef_macro(path, macro)["pins"])


def mismatches(reference, ordered, unordered):
    """Differences from the reference port list, by order for ORDERED views and by set for UNORDERED."""
    found = []
    for name, ports in ordered.items():
        if ports != reference:
            found.append(f"{name} lists {' '.join(ports)}, not {' '.join(reference)}")
    for name, ports in unordered.items():
        extra = sorted(set(ports) - set(reference))
        absent = [port for port in reference if port not in ports]
        if extra or absent:
            found.append(f"{name} has extra {' '.join(extra) or 'none'} and lacks {' '.join(absent) or 'none'}")
    return found


def main():
    with tempfile.TemporaryDirectory() as folder:
        readers = [
            ("subcircuit", SUBCIRCUIT, lambda: subcircuit_ports(SUBCIRCUIT)),
            ("verilog", VERILOG, lambda: module_ports(VERILOG, folder)),
            ("schematic", SCHEMATIC, lambda: schematic_nets(SCHEMATIC, folder)),
            ("lef", LEF, lambda: sorted(lef_pins(LEF))),
        ]
        views, failed = {}, False
        for name, path, reader in readers:
            try:
                views[name] = reader()
                print(f"{name:10s} {os.path.relpath(path, ROOT)}: {' '.join(views[name])}")
            except ViewError as error:
                print(f"{name:10s} {error}")
                failed = True
    if failed:
        return 1
    found = mismatches(views["subcircuit"], {"verilog": views["verilog"], "schematic": views["schematic"]},
                       {"lef": views["lef"]})
    for line in found:
        print(line)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
