"""Fits of block runs: tanh pairs, mirror poles and conductances."""

import math

import numpy as np

from .wrdata import MeasureError

SCALE_LOW = 5e-3
SCALE_HIGH = 1.0
SCALE_GRID = 400
GOLDEN_STEPS = 60
SPECIFIC_CURRENT_WEAK = 1.0
MIRROR_PHASE_LIMIT = math.atan(math.sqrt(0.5)) - math.atan(math.sqrt(2))


def _tanh_residual(x, y, scale):
    basis = np.column_stack([np.ones_like(x), x, np.tanh(x / scale)])
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    residual = y - basis @ coefficients
    return float(residual @ residual), coefficients


def fit_tanh(path, x, y):
    """Fit y = offset + slope x + amplitude tanh(x / scale); return (offset, slope, amplitude, scale).

    The scale is found on a log grid and refined by golden section, the rest by least squares.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 8:
        raise MeasureError(path, f"{len(x)} points, at least 8 needed for a tanh fit")
    if x.min() >= 0 or x.max() <= 0:
        raise MeasureError(path, "the sweep does not cross zero")

    # coarse grid, then golden section on log scale
    scales = np.geomspace(SCALE_LOW, SCALE_HIGH, SCALE_GRID)
    errors = [_tanh_residual(x, y, scale)[0] for scale in scales]
    best = int(np.argmin(errors))
    low = math.log(scales[max(best - 1, 0)])
    high = math.log(scales[min(best + 1, len(scales) - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(GOLDEN_STEPS):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if _tanh_residual(x, y, math.exp(left))[0] < _tanh_residual(x, y, math.exp(right))[0]:
            high = right
        else:
            low = left
    scale = math.exp((low + high) / 2)
    _, (offset, slope, amplitude) = _tanh_residual(x, y, scale)
    if not all(math.isfinite(value) for value in (offset, slope, amplitude)):
        raise MeasureError(path, "tanh fit did not converge")
    return float(offset), float(slope), float(amplitude), scale


def slope_at_zero(path, x, y):
    """dy/dx at x = 0 from the two sweep points on either side of it."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    below = np.nonzero(x < 0)[0]
    above = np.nonzero(x > 0)[0]
    if not below.size or not above.size:
        raise MeasureError(path, "the sweep does not cross zero")
    low, high = below[-1], above[0]
    return float((y[high] - y[low]) / (x[high] - x[low]))


def mirror_pole(phase_rad, frequency):
    """Pole frequency of a simple OTA's mirror from the lag of its transconductance.

    Half the signal takes the mirror, so the transfer is (2 + jx)/(2 (1 + jx)) with x = f/fp.
    A lead, or no lag, gives no pole (infinity).
    """
    if phase_rad >= 0:
        return math.inf
    if phase_rad <= MIRROR_PHASE_LIMIT:
        raise ValueError(f"lag of {math.degrees(-phase_rad):.1f} deg is beyond a mirror pole's")
    low, high = 0.0, math.sqrt(2)
    for _ in range(80):
        middle = (low + high) / 2
        if math.atan(middle / 2) - math.atan(middle) > phase_rad:
            low = middle
        else:
            high = middle
    x = (low + high) / 2
    return frequency / x


def inversion_factor(tails, specific_current):
    """gm against its weak-inversion value, 2/(1 + sqrt(1 + 4 IC)) with IC = (I/2)/Ispec."""
    return 2 / (1 + np.sqrt(1 + 2 * np.asarray(tails, dtype=float) / specific_current))


def slope_factor(tails, transconductances, thermal_voltage):
    """n and Ispec of gm = I/(2 n UT) 2/(1 + sqrt(1 + 2 I/Ispec)) over the codes.

    Relative errors are minimised, so the smallest code counts as much as the largest. Returns n,
    Ispec and the worst code's gm error.
    """
    tails = np.asarray(tails, dtype=float)
    gms = np.asarray(transconductances, dtype=float)
    best = None
    for specific in np.append(np.geomspace(1e-9, 1e-3, 241), SPECIFIC_CURRENT_WEAK):
        ratio = tails * inversion_factor(tails, specific) / (2 * thermal_voltage * gms)
        inverse_n = float(ratio.sum() / (ratio @ ratio))
        error = float(np.max(np.abs(inverse_n * ratio - 1)))
        if best is None or error < best[2]:
            best = (1 / inverse_n, float(specific), error)
    return best
