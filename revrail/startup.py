"""Settling of vout after the supply ramp.

The final value is the mean of vout over the last 5 us of the run. The
settling time is the last moment at which vout lies outside 2 % of it,
counted from t = 0. The peak of vout and the lowest vout after the peak show
an overshoot and a dip below the band.
"""

import argparse
import os

import numpy as np

from .data import MeasurementError, emit, main_guard, read_table, require_complete, run_dir, window_mean

FINAL_WINDOW = 5e-6
BAND = 0.02


def settling(time, vout, stop, band=BAND, final_window=FINAL_WINDOW):
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    require_complete(time, stop, "startup data")
    final = window_mean(time, vout, stop - final_window, stop)
    if final <= 0:
        raise MeasurementError(f"final value {final:.4g} V: the output never came up")
    limit = band * final
    outside = np.abs(vout - final) > limit
    tail = time >= stop - final_window
    if outside[tail].any():
        raise MeasurementError("vout leaves the band inside the final window: not settled")
    if not outside.any():
        settle = time[0]
    else:
        k = np.nonzero(outside)[0][-1]
        # interpolate to where the waveform enters the band
        target = final + np.sign(vout[k] - final) * limit
        share = (vout[k] - target) / (vout[k] - vout[k + 1])
        settle = time[k] + share * (time[k + 1] - time[k])
    peak_index = int(np.argmax(vout))
    return {
        "final": final,
        "settle": settle,
        "peak": vout[peak_index],
        "peak_time": time[peak_index],
        "dip": vout[peak_index:].min(),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--stop", type=float, required=True, help="the deck's stop time, s")
    parser.add_argument("--dir", default=None, help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    folder = args.dir or run_dir()
    table = read_table(os.path.join(folder, "startup.dat"), ["time", "v(vout)"])
    result = settling(table["time"], table["v(vout)"], args.stop)
    emit("settle_us", result["settle"] * 1e6)
    emit("vfinal_v", result["final"])
    emit("vpeak_v", result["peak"])
    emit("tpeak_us", result["peak_time"] * 1e6)
    emit("vdip_v", result["dip"])


if __name__ == "__main__":
    main_guard(main)
