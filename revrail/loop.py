"""Loop gain, unity-gain frequency and phase and gain margin by Tian's method.

The loop is broken between vout (driving side, x) and sns (loop input, y).
The voltage run injects a series source between them (v(y) - v(x) = 1) and
gives Tv = -v(x)/v(y). The current run injects 1 A into x, with the series
source at 0 V as an ammeter, and gives Ti = i_x/i_y, both currents flowing
away from the node. The return ratio is then
    T = (Tv Ti - 1) / (Tv + Ti + 2),
which loading on either side of the break leaves exact.
"""

import argparse
import os

import numpy as np

from .data import MeasurementError, complex_column, emit, main_guard, read_table, run_dir
from .operating import check_regulating


def return_ratio(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


def tian(vx, vy, iprobe):
    """Return ratio from the two runs.

    vx, vy: v(vout) and v(sns) with the voltage source driven.
    iprobe: the series source's current (ngspice sign, + node sns) with the current source driven.
    """
    tv = -vx / vy
    i_y = -iprobe
    i_x = 1 + iprobe
    ti = i_x / i_y
    return return_ratio(tv, ti)


def margins(freq, gain):
    """Unity-gain frequency, phase margin and gain margin of a loop gain.

    The phase is unwrapped from the lowest frequency, where a negative
    feedback loop has a positive real gain. Every downward crossing of unity
    gain is examined and the smallest margin is returned with its frequency.
    The gain margin is taken at the first crossing of -180 degrees above the
    unity-gain frequency, or None where the phase never gets there.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 3 or freq.size != gain.size:
        raise MeasurementError("loop data too short")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies do not rise")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasurementError(f"low-frequency loop phase {phase[0]:.1f} deg: positive feedback or a reversed probe")
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below unity at the lowest frequency")
    logf = np.log10(freq)
    logm = np.log10(magnitude)
    crossings = np.nonzero((logm[:-1] > 0) & (logm[1:] <= 0))[0]
    if crossings.size == 0:
        raise MeasurementError("loop gain never falls through unity in the swept range")
    best = None
    for k in crossings:
        share = logm[k] / (logm[k] - logm[k + 1])
        f_unity = 10 ** (logf[k] + share * (logf[k + 1] - logf[k]))
        margin = 180 + phase[k] + share * (phase[k + 1] - phase[k])
        if best is None or margin < best[1]:
            best = (f_unity, margin)
    f_unity, pm = best
    gm = None
    above = np.nonzero((freq[:-1] >= f_unity) & (phase[:-1] > -180) & (phase[1:] <= -180))[0]
    if above.size:
        k = above[0]
        share = (phase[k] + 180) / (phase[k] - phase[k + 1])
        gm = -20 * (logm[k] + share * (logm[k + 1] - logm[k]))
    return f_unity, pm, gm


def read_loop(folder):
    """Frequencies and return ratio from the loop_v.dat and loop_i.dat tables of a run."""
    voltage = read_table(os.path.join(folder, "loop_v.dat"),
                         ["frequency", "v(vout)", "v(vout)", "v(sns)", "v(sns)"])
    current = read_table(os.path.join(folder, "loop_i.dat"),
                         ["frequency", "i(vprobe)", "i(vprobe)"])
    if not np.allclose(voltage["frequency"], current["frequency"], rtol=1e-9):
        raise MeasurementError("the two loop runs have different frequencies")
    gain = tian(complex_column(voltage, "v(vout)"), complex_column(voltage, "v(sns)"),
                complex_column(current, "i(vprobe)"))
    return voltage["frequency"], gain


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=None, help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    folder = args.dir or run_dir()
    check_regulating(os.path.join(folder, "op.txt"))
    freq, gain = read_loop(folder)
    f_unity, pm, gm = margins(freq, gain)
    emit("dc_loop_gain_db", 20 * np.log10(abs(gain[0])))
    emit("ugf_hz", f_unity)
    emit("pm_deg", pm)
    if gm is None:
        print(f"gain margin: the phase stays above -180 deg up to {freq[-1]:.3g} Hz")
    else:
        emit("gm_db", gm)


if __name__ == "__main__":
    main_guard(main)
