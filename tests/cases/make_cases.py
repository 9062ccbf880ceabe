"""Writes the measurement test cases in this folder (python3 tests/cases/make_cases.py)."""

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))


def write_table(name, columns, rows):
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write(" " + " ".join(f"{c:<15s}" for c in columns) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{x: .8e}" for x in row) + "\n")


def startup_wave(stop):
    time = np.linspace(0, stop, 801)
    points_t = [0, 8e-6, 12e-6, 13e-6, stop]
    points_v = [0, 1.1, 0.97, 1.0, 1.0]
    return time, np.interp(time, points_t, points_v)


def two_pole_loop(freq):
    """Loaded two-pole loop: return ratio 1000/((1+s/p1)(1+s/p2)), 40 kOhm input, 1 kOhm || 50 pF output."""
    s = 2j * np.pi * freq
    ratio = 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 5e6)))
    z_out = 1 / (1 / 1e3 + s * 50e-12)
    a = z_out / 40e3
    t_open = ratio * (1 + a)
    tv = t_open + a
    ti = (1 + t_open) / a
    vy = 1 / (1 + tv)
    vx = vy - 1
    iprobe = -1 / (1 + ti)
    return vx, vy, iprobe


def main():
    # a supply ramp whose run stopped at 30 us of its 40 us
    time, vout = startup_wave(40e-6)
    keep = time <= 30e-6
    write_table("startup_truncated.dat", ["time", "v(vout)"], zip(time[keep], vout[keep]))

    # the same run, whole
    write_table("startup_whole.dat", ["time", "v(vout)"], zip(time, vout))

    # loop data of the two-pole loop above, and a copy with a corrupted row
    freq = np.logspace(2, 9, 281)
    vx, vy, iprobe = two_pole_loop(freq)
    write_table("loop_v.dat", ["frequency", "v(vout)", "v(vout)", "v(sns)", "v(sns)"],
                zip(freq, vx.real, vx.imag, vy.real, vy.imag))
    write_table("loop_i.dat", ["frequency", "i(vprobe)", "i(vprobe)"],
                zip(freq, iprobe.real, iprobe.imag))
    with open(os.path.join(HERE, "loop_v.dat")) as handle:
        lines = handle.readlines()
    lines[40] = lines[40].replace("e", "x", 1)
    with open(os.path.join(HERE, "loop_v_garbled.dat"), "w") as handle:
        handle.writelines(lines)

    # operating points: regulating, and the zero-current bias state
    with open(os.path.join(HERE, "op_regulating.txt"), "w") as handle:
        handle.write("vout_op_v = 1.0012\nibias_op_ua = 5.1\n")
    with open(os.path.join(HERE, "op_dead_bias.txt"), "w") as handle:
        handle.write("vout_op_v = 0.0213\nibias_op_ua = 2.3e-06\n")


if __name__ == "__main__":
    main()
