"""Fits of the Verilog-A model's parameters to block simulations.

The pass device follows an EKV law written from the source, with its
threshold raised by the body effect and lowered by the drain (DIBL), its current
reduced by mobility degradation at high overdrive and raised by channel-length
modulation:

    vt = vt0 + gamma (sqrt(phi + vsb) - sqrt(phi)) - dibl vds
    qf = ln(1 + exp((vgs - vt) / (2 n ut)))
    qr = ln(1 + exp((vgs - vt - n vds) / (2 n ut)))
    i  = 2 n beta ut^2 (qf^2 - qr^2) (1 + lambda vds) / (1 + theta 2 n ut qf)

model/ldo.va holds the same law. The fits refuse data that cannot give a
parameter, and a pass-device law that misses a gate sweep by more than
PASS_GATE_TOLERANCE over PASS_CHECK_RANGE.
"""

import numpy as np
from scipy.optimize import least_squares

from .data import MeasurementError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

PASS_PHI = 0.8
PASS_NAMES = ("pass_vt0", "pass_n", "pass_beta", "pass_gamma", "pass_dibl", "pass_theta", "pass_lambda")
PASS_FIT_RANGE = (5e-5, 15e-3)
PASS_CHECK_RANGE = (1e-4, 1e-2)
PASS_GATE_TOLERANCE = 5e-3
PAIR_WINDOW = 0.1
PAIR_TOLERANCE = 0.1


class FitError(MeasurementError):
    """Block data that cannot give a model parameter."""


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def _finite(name, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise FitError(f"{name}: non-finite data")


# pass device

def pass_charges(params, vg, vd, vs, ut):
    """Forward and reverse normalised charges of the EKV law."""
    vgs = np.asarray(vg, dtype=float) - vs
    vds = np.asarray(vd, dtype=float) - vs
    vsb = np.maximum(np.asarray(vs, dtype=float), 0.0)
    n = params["pass_n"]
    vt = (params["pass_vt0"] + params["pass_gamma"] * (np.sqrt(PASS_PHI + vsb) - np.sqrt(PASS_PHI))
          - params["pass_dibl"] * vds)
    forward = np.logaddexp(0.0, (vgs - vt) / (2 * n * ut))
    reverse = np.logaddexp(0.0, (vgs - vt - n * vds) / (2 * n * ut))
    return forward, reverse


def pass_current(params, vg, vd, vs, ut):
    forward, reverse = pass_charges(params, vg, vd, vs, ut)
    n = params["pass_n"]
    scale = 2 * n * params["pass_beta"] * ut ** 2
    modulation = 1 + params["pass_lambda"] * (np.asarray(vd, dtype=float) - vs)
    return scale * (forward ** 2 - reverse ** 2) * modulation / (1 + params["pass_theta"] * 2 * n * ut * forward)


def _sweep_arrays(sweep):
    arrays = [np.asarray(sweep[key], dtype=float) for key in ("vg", "vd", "vs", "current")]
    if len({array.size for array in arrays}) != 1:
        raise FitError("pass sweep: columns of different lengths")
    _finite("pass sweep", *arrays)
    return arrays


def gate_error(params, sweep, ut, low=PASS_CHECK_RANGE[0], high=PASS_CHECK_RANGE[1]):
    """Gate-voltage error of the law against one gate sweep, in volts, over [low, high].

    The current error is turned into a gate voltage through the sweep's own
    transconductance, so the figure reads as the error in vgs at a given current.
    """
    vg, vd, vs, current = _sweep_arrays(sweep)
    if np.any(np.diff(vg) <= 0):
        raise FitError("pass sweep: gate voltage does not rise")
    gm = np.gradient(current, vg)
    keep = (current >= low) & (current <= high)
    if keep.sum() < 5:
        raise FitError(f"pass sweep: {keep.sum()} points between {low:g} and {high:g} A")
    if np.any(gm[keep] <= 0):
        raise FitError("pass sweep: current does not rise with the gate")
    model = pass_current(params, vg[keep], vd[keep], vs[keep], ut)
    if np.any(model <= 0):
        return np.full(keep.sum(), np.inf)
    return np.log(model / current[keep]) * current[keep] / gm[keep]


def fit_pass(gate_sweeps, ut):
    """EKV parameters from gate sweeps at several source and drain voltages.

    Each sweep is a dict of arrays vg, vd, vs and current. Residuals are gate
    voltages, so weak and strong inversion weigh alike.
    """
    if len(gate_sweeps) < 3:
        raise FitError("pass fit: needs at least three gate sweeps")
    columns = []
    weights = []
    for sweep in gate_sweeps:
        vg, vd, vs, current = _sweep_arrays(sweep)
        if np.any(np.diff(vg) <= 0):
            raise FitError("pass sweep: gate voltage does not rise")
        gm = np.gradient(current, vg)
        keep = (current >= PASS_FIT_RANGE[0]) & (current <= PASS_FIT_RANGE[1])
        if keep.sum() < 10:
            raise FitError(f"pass sweep: {keep.sum()} points between {PASS_FIT_RANGE[0]:g} and {PASS_FIT_RANGE[1]:g} A")
        if current[keep].min() > PASS_CHECK_RANGE[0] or current[keep].max() < PASS_CHECK_RANGE[1]:
            raise FitError("pass sweep: does not span 0.1 to 10 mA")
        if np.any(gm[keep] <= 0):
            raise FitError("pass sweep: current does not rise with the gate")
        columns.append(np.column_stack([vg[keep], vd[keep], vs[keep], current[keep]]))
        weights.append(current[keep] / gm[keep])
    # Body effect and DIBL part only where the source moves at one drain voltage and the drain at
    # one source voltage. Biases are compared on a 50 mV grid, above the supply resistor's drop.
    biases = [(round(20 * float(np.median(c[:, 2]))), round(20 * float(np.median(c[:, 1])))) for c in columns]
    drains_by_source = {}
    sources_by_drain = {}
    for source, drain in biases:
        drains_by_source.setdefault(source, set()).add(drain)
        sources_by_drain.setdefault(drain, set()).add(source)
    if max(map(len, drains_by_source.values())) < 2 or max(map(len, sources_by_drain.values())) < 2:
        raise FitError("pass fit: needs sweeps at two source voltages with one drain voltage, "
                       "and at two drain voltages with one source voltage")
    data = np.vstack(columns)
    weight = np.concatenate(weights)
    vg, vd, vs, current = data.T

    guess = {"pass_vt0": 0.0, "pass_n": 1.3, "pass_beta": 1.0, "pass_gamma": 0.1,
             "pass_dibl": 0.05, "pass_theta": 1.0, "pass_lambda": 0.1}

    def unpack(x):
        return dict(zip(PASS_NAMES, x))

    def residuals(x):
        model = pass_current(unpack(x), vg, vd, vs, ut)
        return np.log(np.maximum(model, 1e-30) / current) * weight

    x0 = [guess[name] for name in PASS_NAMES]
    lower = [-1.0, 1.0, 1e-4, 0.0, 0.0, 0.0, 0.0]
    upper = [1.0, 3.0, 1e3, 3.0, 1.0, 100.0, 10.0]
    result = least_squares(residuals, x0, bounds=(lower, upper), x_scale=[0.1, 0.1, 0.1, 0.1, 0.01, 1.0, 0.1],
                           xtol=1e-12, ftol=1e-12, max_nfev=2000)
    if not result.success:
        raise FitError(f"pass fit did not converge: {result.message}")
    params = unpack(result.x)
    worst = max(np.max(np.abs(gate_error(params, sweep, ut))) for sweep in gate_sweeps)
    if not worst <= PASS_GATE_TOLERANCE:
        raise FitError(f"pass fit misses the sweep by {worst * 1e3:.2f} mV of gate voltage "
                       f"(limit {PASS_GATE_TOLERANCE * 1e3:g} mV)")
    params["pass_gate_error"] = worst
    return params


def gate_at_current(params, current, vd, vs, ut, low=-0.5, high=3.0):
    """Gate voltage at which the law gives CURRENT, by bisection."""
    if pass_current(params, low, vd, vs, ut) > current or pass_current(params, high, vd, vs, ut) < current:
        raise FitError(f"pass law does not reach {current:g} A between {low} and {high} V")
    for _ in range(80):
        middle = (low + high) / 2
        if pass_current(params, middle, vd, vs, ut) < current:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fit_gate_capacitance(params, vg, vd, vs, capacitance, ut):
    """Weak- and strong-inversion ends of a gate capacitance.

    The capacitance moves between the two ends as d qf / d x = 1 - exp(-qf), so
    its charge is c_weak v + (c_strong - c_weak) 2 n ut qf, which model/ldo.va
    integrates.
    """
    vg, vd, vs, capacitance = (np.asarray(x, dtype=float) for x in (vg, vd, vs, capacitance))
    _finite("gate capacitance", vg, vd, vs, capacitance)
    if vg.size < 3:
        raise FitError("gate capacitance: fewer than three bias points")
    if np.any(capacitance <= 0):
        raise FitError("gate capacitance: a value is not positive")
    forward, _ = pass_charges(params, vg, vd, vs, ut)
    share = 1 - np.exp(-forward)
    if np.ptp(share) < 0.2:
        raise FitError("gate capacitance: bias points do not span weak to strong inversion")
    basis = np.column_stack([1 - share, share])
    (weak, strong), *_ = np.linalg.lstsq(basis, capacitance, rcond=None)
    fitted = basis @ np.array([weak, strong])
    worst = np.max(np.abs(fitted / capacitance - 1))
    if worst > 0.1:
        raise FitError(f"gate capacitance law misses a bias point by {worst * 100:.0f} %")
    return float(weak), float(strong)


# error amplifier

def fit_pair(vd, current, tail, offset, window=PAIR_WINDOW):
    """Transconductance of a pair whose output is i = tail tanh(gm (vd - offset) / tail).

    The fit takes the sweep within WINDOW of the balance, where the loop works,
    because far out one side runs out of headroom before the tail saturates it.
    """
    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float)
    _finite("pair sweep", vd, current)
    if vd.size != current.size or np.any(np.diff(vd) <= 0):
        raise FitError("pair sweep: input does not rise")
    if not tail > 0:
        raise FitError("pair: tail current is not positive")
    keep = np.abs(vd - offset) <= window
    if keep.sum() < 20 or vd[keep].min() > offset - 0.9 * window or vd[keep].max() < offset + 0.9 * window:
        raise FitError(f"pair sweep does not cover {window:g} V either side of the balance")
    x = vd[keep] - offset
    y = current[keep]
    if np.polyfit(x, y, 1)[0] <= 0:
        raise FitError("pair sweep: the output current falls with the input")

    def residuals(gm):
        return (tail * np.tanh(gm[0] * x / tail) - y) / tail

    guess = np.polyfit(x[np.abs(x) < window / 10], y[np.abs(x) < window / 10], 1)[0]
    result = least_squares(residuals, [guess], x_scale=[guess])
    if not result.success or result.x[0] <= 0:
        raise FitError("pair fit did not converge")
    worst = np.max(np.abs(result.fun))
    if worst > PAIR_TOLERANCE:
        raise FitError(f"pair sweep leaves the tanh law by {worst * 100:.1f} % of the tail current")
    return float(result.x[0])


def slope_at(x, y, at, half_width):
    """Least-squares slope of y(x) over at +- half_width."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    _finite("slope", x, y)
    keep = np.abs(x - at) <= half_width
    if keep.sum() < 3:
        raise FitError(f"fewer than three points within {half_width:g} of {at:g}")
    return float(np.polyfit(x[keep], y[keep], 1)[0])


def zero_crossing(x, y, what="sweep"):
    """The one place where y changes sign, by linear interpolation."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    _finite(what, x, y)
    signs = np.sign(y)
    changes = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    exact = np.nonzero(y == 0)[0]
    if changes.size + exact.size != 1:
        raise FitError(f"{what}: {changes.size + exact.size} sign changes where one was expected")
    if exact.size:
        return float(x[exact[0]])
    k = changes[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def at_frequency(freq, values, at):
    """The sample of an AC sweep at frequency AT, which must be on the grid."""
    freq = np.asarray(freq, dtype=float)
    index = int(np.argmin(np.abs(np.log(freq / at))))
    if abs(freq[index] / at - 1) > 1e-3:
        raise FitError(f"no AC point at {at:g} Hz")
    return complex(np.asarray(values)[index])


def conductance_capacitance(admittance, freq):
    """Shunt conductance and capacitance of an admittance at one frequency."""
    if not np.isfinite(admittance):
        raise FitError("admittance is not finite")
    return admittance.real, admittance.imag / (2 * np.pi * freq)


def series_rc(impedance, freq):
    """Resistance and capacitance of a series RC from its impedance at one frequency."""
    if not np.isfinite(impedance) or impedance.imag >= 0:
        raise FitError("impedance is not a series RC")
    resistance = impedance.real
    if resistance <= 0:
        raise FitError("series resistance is not positive")
    return resistance, -1 / (2 * np.pi * freq * impedance.imag)


def mirror_pole(gm, mirrored, freq):
    """Pole of the mirror from the low-frequency transconductance and the mirrored input's at one frequency.

    The input that reaches n1 through the mirror gives gm / (1 + j f / fp).
    """
    if not gm > 0:
        raise FitError("the mirrored input has no transconductance")
    ratio = gm / mirrored
    if not np.isfinite(ratio):
        raise FitError("the mirrored input gives no current at n1")
    if ratio.imag <= 0:
        raise FitError("the mirrored input does not lag")
    return freq / ratio.imag
