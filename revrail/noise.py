"""Output noise integrated over a band, from the .noise density at vout."""

import argparse
import os

import numpy as np

from .data import MeasurementError, emit, main_guard, read_table, run_dir
from .operating import check_regulating


def integrated_rms(freq, density, start, stop):
    """RMS noise from a density in V/sqrt(Hz), over [start, stop]."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq[0] > start * (1 + 1e-9) or freq[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"density covers {freq[0]:.4g} to {freq[-1]:.4g} Hz, not {start:.4g} to {stop:.4g} Hz")
    if np.any(density < 0):
        raise MeasurementError("negative noise density")
    inside = (freq > start) & (freq < stop)
    grid = np.concatenate(([start], freq[inside], [stop]))
    power = np.interp(grid, freq, density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))


def spot_density(freq, density, at):
    """Density at one frequency, interpolated on log scales."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if not (freq[0] <= at <= freq[-1]):
        raise MeasurementError(f"{at:.4g} Hz is outside the density's {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    if np.any(density <= 0):
        raise MeasurementError("noise density is not positive")
    return float(10 ** np.interp(np.log10(at), np.log10(freq), np.log10(density)))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--start", type=float, default=1e4, help="band start, Hz")
    parser.add_argument("--stop", type=float, default=1e7, help="band stop, Hz")
    parser.add_argument("--dir", default=None, help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    folder = args.dir or run_dir()
    check_regulating(os.path.join(folder, "op.txt"))
    table = read_table(os.path.join(folder, "noise.dat"), ["frequency", "onoise_spectrum"])
    value = integrated_rms(table["frequency"], table["onoise_spectrum"], args.start, args.stop)
    emit("vn_uvrms", value * 1e6)


if __name__ == "__main__":
    main_guard(main)
