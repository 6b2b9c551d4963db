"""Fits of the real-number model's stages to block runs."""

import math

import numpy as np
from scipy.optimize import least_squares

from waves import MeasureError


def expanded(u, expand, expand_v):
    ratio = (np.asarray(u, float) / expand_v) ** 2
    return np.asarray(u, float) * (1 + expand * ratio / (1 + ratio))


def stage(u, expand, expand_v, sat_v, smooth):
    """Class-AB expansion, then a Rapp saturation, as model/appian_pa.sv writes them."""
    driven = expanded(u, expand, expand_v)
    return driven / (1 + (driven / sat_v) ** (2 * smooth)) ** (1 / (2 * smooth))


def phase_shift(u, shift_deg, level_v):
    ratio = (np.asarray(u, float) / level_v) ** 2
    return shift_deg * ratio / (1 + ratio)


def _positive(values, what):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"{what} must be positive finite amplitudes")
    return values


def _best(residual, starts, lower, upper):
    best = None
    for start in starts:
        fit = least_squares(residual, start, bounds=(lower, upper), x_scale="jac", max_nfev=4000)
        if best is None or fit.cost < best.cost:
            best = fit
    return best


# bounds of expand, expand_v, smooth
SHAPE_LOWER = [-0.9, 1e-3, 0.4]
SHAPE_UPPER = [10.0, 20.0, 12.0]
# bound of the stack gain's slope with the rail, dB a volt
SLOPE_DB_PER_V = 20.0


def fit_stage(drive, out, gain):
    """Expansion and saturation of one stage, its small-signal gain given.

    Returns (expand, expand_v, sat_v, smooth, worst error in dB). The error is taken in dB, so
    the small and the large steps count alike.
    """
    drive, out = _positive(drive, "drive"), _positive(out, "output")
    if drive.size != out.size or drive.size < 5:
        raise MeasureError(f"a stage fit needs five or more steps, and has {min(drive.size, out.size)}")
    if not gain > 0:
        raise MeasureError("a stage fit needs a positive small-signal gain")
    u = gain * drive

    def residual(x):
        return 20 * np.log10(stage(u, x[0], x[1], x[2], x[3]) / out)

    top = out.max()
    starts = [[e, v * top, s * top, p] for e in (0.0, 0.3) for v in (0.3, 1.0) for s in (1.0, 1.3) for p in (1.5, 4.0)]
    lower = [SHAPE_LOWER[0], SHAPE_LOWER[1], 0.5 * top, SHAPE_LOWER[2]]
    upper = [SHAPE_UPPER[0], SHAPE_UPPER[1], 20 * top, SHAPE_UPPER[2]]
    fit = _best(residual, starts, lower, upper)
    expand, expand_v, sat_v, smooth = fit.x
    return float(expand), float(expand_v), float(sat_v), float(smooth), float(np.max(np.abs(fit.fun)))


def fit_stack(runs):
    """Shape shared by every supply, small-signal gain and saturated output following the rail.

    runs is a list of (vdd, g1 amplitudes, load amplitudes), at two supplies or more, each with
    its smallest step first. The gain is the first run's at its smallest step and moves by
    gain_per_v dB a volt from it, and the saturated output is out_per_v (vdd - knee_v).
    Returns a dict of the fitted values and the worst error in dB.
    """
    supplies = sorted({round(float(vdd), 6) for vdd, _, _ in runs})
    if len(supplies) < 2:
        raise MeasureError("the knee needs stack runs at two supplies or more")
    rows = [(float(vdd), _positive(g1, "g1"), _positive(out, "output")) for vdd, g1, out in runs]
    if any(g1.size != out.size or g1.size < 5 for _, g1, out in rows):
        raise MeasureError("every stack run needs five or more steps, as many g1 as load amplitudes")
    reference, own_g1, own_out = rows[0]
    gain = float(own_out[0] / own_g1[0])
    small = [(vdd - reference, db20(out[0] / g1[0])) for vdd, g1, out in rows]
    small_slope = np.polyfit(*zip(*small), 1)[0]
    top = max(out.max() for _, _, out in rows)

    # The slope is fitted with the shape, because driven hard the stack's gain moves less with
    # the rail than at its smallest step, most with segment A alone. The model uses the gain at
    # its own rail only, so the slope serves the knee fit and nothing else.
    def residual(x):
        expand, expand_v, smooth, out_per_v, knee_v, slope = x
        parts = []
        for vdd, g1, out in rows:
            u = gain * 10 ** (slope * (vdd - reference) / 20) * g1
            sat = out_per_v * max(vdd - knee_v, 1e-3)
            parts.append(20 * np.log10(stage(u, expand, expand_v, sat, smooth) / out))
        return np.concatenate(parts)

    small_slope = float(np.clip(small_slope, -SLOPE_DB_PER_V, SLOPE_DB_PER_V))
    starts = [[e, v * top, p, k, knee, small_slope] for e in (0.0, 0.5) for v in (0.3, 1.0) for p in (1.5, 4.0)
              for k, knee in ((1.0, 0.3), (0.6, -0.6))]
    lower = SHAPE_LOWER[:2] + [SHAPE_LOWER[2], 0.05, -3.0, -SLOPE_DB_PER_V]
    upper = SHAPE_UPPER[:2] + [SHAPE_UPPER[2], 5.0, min(supplies) - 0.05, SLOPE_DB_PER_V]
    fit = _best(residual, starts, lower, upper)
    expand, expand_v, smooth, out_per_v, knee_v, slope = (float(value) for value in fit.x)
    return {"vdd": reference, "gain": gain, "gain_per_v": slope, "expand": expand,
            "expand_v": expand_v, "smooth": smooth, "out_per_v": out_per_v, "knee_v": knee_v,
            "error_db": float(np.max(np.abs(fit.fun)))}


def fit_phase(u, phase_deg):
    """Saleh-type AM-PM: the phase, relative to the smallest step, rises to shift_deg.

    Returns (shift_deg, level_v).
    """
    u = _positive(u, "drive")
    phase = np.asarray(phase_deg, float)
    if phase.shape != u.shape or not np.all(np.isfinite(phase)):
        raise MeasureError("phases and drives differ in number or hold a non-number")
    phase = phase - phase[np.argmin(u)]

    def residual(x):
        return phase_shift(u, x[0], x[1]) - phase

    span = max(float(np.max(np.abs(phase))), 0.1)
    starts = [[sign * span * 1.2, level * u.max()] for sign in (1, -1) for level in (0.2, 1.0)]
    fit = _best(residual, starts, [-180.0, 1e-3], [180.0, 100 * u.max()])
    return float(fit.x[0]), float(fit.x[1])


def linear_fit(columns, target):
    """Least-squares coefficients of target on the given columns, no constant term."""
    matrix = np.column_stack([np.asarray(column, float) for column in columns])
    target = np.asarray(target, float)
    if matrix.shape[0] != target.size or matrix.shape[0] < matrix.shape[1]:
        raise MeasureError("a current fit has fewer steps than terms")
    coefficients, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if not np.all(np.isfinite(coefficients)):
        raise MeasureError("a current fit gave a non-number")
    return [float(value) for value in coefficients]


def unwrap_deg(phases):
    return np.degrees(np.unwrap(np.radians(np.asarray(phases, float))))


def rapp_p1db_amplitude(sat_v, smooth):
    """Output amplitude of a plain Rapp stage at 1 dB compression, a closed form for the tests."""
    x = (10 ** (smooth / 10) - 1) ** (1 / (2 * smooth))
    return sat_v * x * 10 ** (-1 / 20)


def db20(value):
    return 20 * math.log10(value)
