"""Batch ngspice runs for the command benches, refused on any error in the log."""

import os
import re
import subprocess

from .data import MeasurementError

_FAILURE = re.compile(r"^error|simulation interrupted|could not find a valid modelname|timestep too small",
                      re.IGNORECASE | re.MULTILINE)
_VALUE = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*) = (\S+)\s*$", re.MULTILINE)


def run(deck, folder, name, minutes=20):
    """Write DECK as NAME.sp in FOLDER, run it there and return its log."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    try:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True,
                                text=True, timeout=60 * minutes)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{path}: ngspice ran past {minutes} minutes") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise MeasurementError(f"{path}: ngspice ended with status {result.returncode}")
    failure = _FAILURE.search(log)
    if failure:
        raise MeasurementError(f"{path}: ngspice reports '{failure.group(0).strip()}'")
    return log


def values(log, names, path="ngspice log"):
    """'name = number' lines of a log; every name must be printed exactly once."""
    found = {}
    for name, text in _VALUE.findall(log):
        if name not in names:
            continue
        if name in found:
            raise MeasurementError(f"{path}: {name} printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise MeasurementError(f"{path}: {name} = {text} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    return found
