"""Supply rejection at one frequency, from the AC run on vin."""

import argparse
import os

import numpy as np

from .data import MeasurementError, complex_column, emit, main_guard, read_table, run_dir
from .operating import check_regulating


def rejection_db(freq, vout, vin, at):
    freq = np.asarray(freq, dtype=float)
    if not (freq[0] <= at <= freq[-1]):
        raise MeasurementError(f"{at:.4g} Hz is outside the swept range")
    if np.any(np.abs(vin) == 0):
        raise MeasurementError("no signal on vin")
    ratio_db = -20 * np.log10(np.abs(np.asarray(vout) / np.asarray(vin)))
    return float(np.interp(np.log10(at), np.log10(freq), ratio_db))


def read_transfer(path):
    """Frequencies, v(vout) and v(vin) from the psrr.dat table of a run."""
    table = read_table(path, ["frequency", "v(vout)", "v(vout)", "v(vin)", "v(vin)"])
    return table["frequency"], complex_column(table, "v(vout)"), complex_column(table, "v(vin)")


def read_rejection(path, frequencies):
    """Rejection in dB at each frequency."""
    freq, vout, vin = read_transfer(path)
    return {at: rejection_db(freq, vout, vin, at) for at in frequencies}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--at", type=float, default=1e5, help="frequency, Hz")
    parser.add_argument("--dir", default=None, help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    folder = args.dir or run_dir()
    check_regulating(os.path.join(folder, "op.txt"))
    value = read_rejection(os.path.join(folder, "psrr.dat"), [args.at])[args.at]
    emit("psrr_db", value)


if __name__ == "__main__":
    main_guard(main)
