"""Undershoot and overshoot of vout on the load step.

The load rises at t_up and falls at t_down. Each deviation is taken from the
settled level just before its edge: the undershoot is that level less the
lowest vout between the rising and the falling edge, and the overshoot is the
highest vout after the falling edge less the level before it. A level before
an edge outside 1.0 V +- 15 mV is refused, because a latched regulator shows
no step at all.
"""

import argparse
import os

import numpy as np

from .data import MeasurementError, emit, main_guard, read_table, require_complete, run_dir, window_mean

SETTLED_WINDOW = 2e-6
NOMINAL = 1.0
BAND = 0.015


def deviations(time, vout, t_up, t_down, stop, settled=SETTLED_WINDOW):
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if not (time[0] <= t_up - settled and t_up < t_down - settled and t_down < stop):
        raise MeasurementError("edges and stop time are out of order")
    require_complete(time, stop, "step data")
    before_up = window_mean(time, vout, t_up - settled, t_up)
    before_down = window_mean(time, vout, t_down - settled, t_down)
    for level in (before_up, before_down):
        if abs(level - NOMINAL) > BAND:
            raise MeasurementError(f"settled vout of {level:.4f} V before an edge is outside {NOMINAL} V +- {BAND} V")
    loaded = (time >= t_up) & (time <= t_down)
    unloaded = time >= t_down
    if loaded.sum() < 3 or unloaded.sum() < 3:
        raise MeasurementError("too few samples after an edge")
    undershoot = before_up - vout[loaded].min()
    overshoot = vout[unloaded].max() - before_down
    return undershoot, overshoot


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--up", type=float, required=True, help="rising edge start, s")
    parser.add_argument("--down", type=float, required=True, help="falling edge start, s")
    parser.add_argument("--stop", type=float, required=True, help="the deck's stop time, s")
    parser.add_argument("--dir", default=None, help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    folder = args.dir or run_dir()
    path = os.path.join(folder, "step.dat")
    table = read_table(path, ["time", "v(vout)"])
    undershoot, overshoot = deviations(table["time"], table["v(vout)"], args.up, args.down, args.stop)
    emit("undershoot_mv", undershoot * 1e3)
    emit("overshoot_mv", overshoot * 1e3)


if __name__ == "__main__":
    main_guard(main)
