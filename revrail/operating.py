"""The regulating band that every small-signal testbench must start from."""

import os

from .data import MeasurementError, read_values

VOUT_NOMINAL = 1.0
VOUT_BAND = 0.015
IBIAS_MIN_UA = 1.0


def check_regulating(path):
    """Refuse an operating point outside 1.0 V +- 15 mV, or with a dead bias."""
    values = read_values(path, ["vout_op_v", "ibias_op_ua"])
    vout = values["vout_op_v"]
    ibias = values["ibias_op_ua"]
    if abs(vout - VOUT_NOMINAL) > VOUT_BAND:
        raise MeasurementError(f"{os.path.basename(path)}: vout {vout:.4f} V is outside the regulating band")
    if ibias < IBIAS_MIN_UA:
        raise MeasurementError(f"{os.path.basename(path)}: bias current {ibias:.3g} uA is below {IBIAS_MIN_UA} uA")
    return values
