"""f0, Q, shape and phase figures of one AC sweep of the five outputs."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .wrdata import MeasureError, read_wrdata

OUTPUTS = ("lp", "bp", "hp", "bs", "ap")
AC_COLUMNS = ("frequency",) + tuple(f"{output}_{part}" for output in OUTPUTS
                                    for part in ("re", "im"))

# The shape is read on a grid aligned on f0, from f0/10 to 4 f0, and each of the PEAKS greatest
# local maxima of the error is then refined between its grid neighbours. With a notch 1 % off f0,
# the bandstop error peaks in a corner where the ideal response leaves the floor, and falls by
# 0.25 dB within 0.1 % of f0 on either side of it.
GRID_PER_DECADE = 1000
GRID_LOW = -GRID_PER_DECADE
GRID_HIGH = round(GRID_PER_DECADE * np.log10(4))
FLOOR_DB = -20.0
PEAKS = 8
PEAK_POINTS = 33
PEAK_PASSES = 3

# The shape needs the sweep itself dense near f0, where the error peaks: from NEAR_LOW f0 to
# NEAR_HIGH f0, at least NEAR_PER_DECADE points a decade. Each bench writes a second sweep of
# 500 points a decade there (near_path), which read_sweep merges into the main one.
NEAR_LOW = 0.9
NEAR_HIGH = 1.1
NEAR_PER_DECADE = 400
NEAR_SUFFIX = "_near"

# ngspice prints nine significant digits, so a grid end can miss the sweep end by that much
RANGE_TOLERANCE = 1e-7

# Every bench sweeps "ac dec N", a log grid of equal steps. A step that differs from the
# median by more than this share means rows are missing or were added.
STEP_TOLERANCE = 0.01

REFINEMENTS = 5

# f0 is found by narrowing the step around the crossing SEARCH_POINTS - 1 times a pass, to
# under 1e-12 of a step after SEARCH_PASSES
SEARCH_POINTS = 65
SEARCH_PASSES = 7


@dataclass
class Sweep:
    path: Path
    frequency: np.ndarray
    outputs: dict


def near_path(path):
    """The dense sweep near f0 that a bench writes beside an AC file: ac_a.dat, ac_a_near.dat."""
    path = Path(path)
    return path.with_name(f"{path.stem}{NEAR_SUFFIX}{path.suffix}")


def read_one_sweep(path):
    data = read_wrdata(path, AC_COLUMNS)
    frequency = data["frequency"]
    if frequency[0] <= 0:
        raise MeasureError(path, f"frequency {frequency[0]:g} is not positive")
    check_grid(path, frequency)
    outputs = {output: data[f"{output}_re"] + 1j * data[f"{output}_im"] for output in OUTPUTS}
    return Sweep(Path(path), frequency, outputs)


def read_sweep(path, near=None):
    """One AC sweep, with the dense sweep `near` merged in when it is given."""
    sweep = read_one_sweep(path)
    if near is None:
        return sweep
    return merge_sweeps(sweep, read_one_sweep(near))


def merge_sweeps(sweep, near):
    """The main sweep with its points inside the dense one's span replaced by the dense ones.

    Main points within one dense step of that span are dropped too, so that no two points of
    the merged sweep lie closer than a dense step. A dense sweep outside the main one is an
    error, reported as f0 not found where the main sweep never reaches f0."""
    low, high = near.frequency[0], near.frequency[-1]
    if low < sweep.frequency[0] * (1 - RANGE_TOLERANCE) or \
            high > sweep.frequency[-1] * (1 + RANGE_TOLERANCE):
        find_f0(sweep)
        raise MeasureError(near.path, f"dense sweep {low:g} to {high:g} Hz lies outside the "
                                      f"main sweep, {sweep.frequency[0]:g} to "
                                      f"{sweep.frequency[-1]:g} Hz")
    step = 10 ** np.median(np.diff(np.log10(near.frequency)))
    keep = (sweep.frequency < low / step) | (sweep.frequency > high * step)
    frequency = np.concatenate([sweep.frequency[keep], near.frequency])
    order = np.argsort(frequency, kind="stable")
    outputs = {output: np.concatenate([sweep.outputs[output][keep], near.outputs[output]])[order]
               for output in OUTPUTS}
    return Sweep(sweep.path, frequency[order], outputs)


def check_near(sweep, f0):
    """Raise MeasureError unless the sweep has NEAR_PER_DECADE points a decade near f0."""
    low, high = NEAR_LOW * f0, NEAR_HIGH * f0
    frequency = sweep.frequency
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError(sweep.path, f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not "
                                       f"hold {low:g} to {high:g} Hz around f0")
    first = int(np.searchsorted(frequency, low, side="right")) - 1
    last = int(np.searchsorted(frequency, high, side="left"))
    widest = float(np.max(np.diff(np.log10(frequency[first:last + 1]))))
    if widest * NEAR_PER_DECADE > 1 + STEP_TOLERANCE:
        raise MeasureError(sweep.path, f"sweep has steps of {1 / widest:.4g} points a decade "
                                       f"between {low:g} and {high:g} Hz around f0, where the "
                                       f"shape needs {NEAR_PER_DECADE} (dense sweep near f0 "
                                       f"missing?)")


def check_grid(path, frequency):
    """Raise MeasureError unless the frequencies form a log grid of equal steps."""
    if len(frequency) < 3:
        raise MeasureError(path, f"{len(frequency)} frequencies, at least 3 needed")
    steps = np.diff(np.log10(frequency))
    typical = np.median(steps)
    off = np.nonzero(np.abs(steps / typical - 1) > STEP_TOLERANCE)[0]
    if off.size:
        index = int(off[0])
        raise MeasureError(path, f"frequency grid breaks between {frequency[index]:g} and "
                                 f"{frequency[index + 1]:g} Hz ({steps[index] / typical:.3g} steps "
                                 f"of {1 / typical:.4g} a decade), rows missing or added")


def denominator(frequency, f0, q):
    s = 1j * np.asarray(frequency, dtype=float) / f0
    return s * s + s / q + 1


def ideal(output, frequency, f0, q):
    s = 1j * np.asarray(frequency, dtype=float) / f0
    numerator = {
        "lp": 1.0,
        "bp": s,
        "hp": s * s,
        "bs": s * s + 1,
        "ap": s * s - s / q + 1,
    }[output]
    return numerator / denominator(frequency, f0, q)


def passband_gain(output, q):
    return q if output == "bp" else 1.0


def phase_deg(response):
    return np.degrees(np.unwrap(np.angle(response)))


def dc_phase_deg(phase):
    """LP's DC phase, its phase at the lowest frequency snapped to 0 or 180 deg."""
    return 180.0 * np.round(phase[0] / 180.0)


class Response:
    """The five complex outputs between the sweep points, interpolated against log f.

    Each value is a cubic through the four nearest points, taken on the real and imaginary
    parts, which stay smooth through a notch where magnitude and phase do not. Given f0
    and q, we interpolate each output times the biquad denominator and divide it out
    again. The poles lie f0/2Q off the frequency axis, about one step at 20 points a
    decade, and a plain cubic misreads a Q = 4 peak and notch by more than a dB there.
    """

    def __init__(self, sweep, f0=None, q=None):
        self.f0, self.q = f0, q
        self.log_f = np.log10(sweep.frequency)
        self.values = np.column_stack([sweep.outputs[output] for output in OUTPUTS])
        if f0 is not None:
            self.values = self.values * denominator(sweep.frequency, f0, q)[:, None]

    def at(self, output, frequency):
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        x = np.log10(frequency)
        column = OUTPUTS.index(output)

        # nearest four points, shifted inwards at the sweep ends
        count = min(4, len(self.log_f))
        first = np.clip(np.searchsorted(self.log_f, x) - count // 2, 0,
                        len(self.log_f) - count)
        index = first[:, None] + np.arange(count)
        nodes = self.log_f[index]

        # Lagrange form
        value = np.zeros(len(x), dtype=complex)
        for j in range(count):
            weight = np.ones(len(x))
            for m in range(count):
                if m != j:
                    weight *= (x - nodes[:, m]) / (nodes[:, j] - nodes[:, m])
            value += weight * self.values[index[:, j], column]

        if self.f0 is not None:
            value = value / denominator(frequency, self.f0, self.q)
        return value


def find_f0(sweep, response=None):
    # Lag is counted from LP's own DC phase, so an inverted LP gives the same f0.
    # We snap the lowest-frequency phase to 0 or 180 deg because LP(0) is real. The lag
    # already present at the sweep's start (1.1 deg at f0/100 with Q = 0.5) would
    # otherwise move f0 by 2 %.
    if response is None:
        response = Response(sweep)
    lp = sweep.outputs["lp"]
    phase = phase_deg(lp)
    dc_phase = dc_phase_deg(phase)
    lag = dc_phase - phase
    above = np.nonzero(lag >= 90.0)[0]
    if above.size == 0:
        raise MeasureError(sweep.path, f"f0 not found, LP lags at most {lag.max():.1f} deg "
                                       f"up to {sweep.frequency[-1]:g} Hz")
    k = above[0]
    if lag[k] == 90.0:
        return float(sweep.frequency[k])

    # close in on the crossing on the interpolant, SEARCH_POINTS at a time
    def lag_at(log_f):
        value = response.at("lp", 10 ** log_f)
        return lag[k - 1] - np.degrees(np.angle(value / lp[k - 1]))

    low, high = np.log10(sweep.frequency[k - 1:k + 1])
    for _ in range(SEARCH_PASSES):
        points = np.linspace(low, high, SEARCH_POINTS)
        below = np.nonzero(lag_at(points[1:-1]) < 90.0)[0]
        last = below[-1] + 1 if below.size else 0
        low, high = points[last], points[last + 1]
    return float(10 ** (0.5 * (low + high)))


def find_q(sweep, f0, response=None):
    if response is None:
        response = Response(sweep)
    low = abs(sweep.outputs["lp"][0])
    if low == 0:
        raise MeasureError(sweep.path, "LP is zero at the lowest frequency")
    return float(abs(response.at("lp", f0)[0]) / low)


def shape_grid(sweep, f0):
    grid = f0 * 10 ** (np.arange(GRID_LOW, GRID_HIGH + 1) / GRID_PER_DECADE)
    low, high = sweep.frequency[0], sweep.frequency[-1]
    if grid[0] < low * (1 - RANGE_TOLERANCE) or grid[-1] > high * (1 + RANGE_TOLERANCE):
        raise MeasureError(sweep.path, f"shape grid {grid[0]:g} to {grid[-1]:g} Hz lies outside "
                                       f"the sweep, {low:g} to {high:g} Hz")
    return np.clip(grid, low, high)


def shape_difference(response, output, frequency, f0, q):
    """|measured - ideal| in dB at each frequency, both floored at FLOOR_DB."""
    gain_db = 20 * np.log10(passband_gain(output, q))

    # A notch exactly on a point is held at -300 dB to keep the log finite.
    measured = np.abs(response.at(output, frequency))
    measured_db = 20 * np.log10(np.maximum(measured, 1e-15)) - gain_db

    ideal_magnitude = np.abs(ideal(output, frequency, f0, q)) / passband_gain(output, q)
    ideal_db = 20 * np.log10(np.maximum(ideal_magnitude, 10 ** (FLOOR_DB / 20)))
    return np.abs(np.maximum(measured_db, FLOOR_DB) - ideal_db)


def worst_difference(difference, grid):
    """Greatest value of difference(frequency), read on the grid and then refined between the
    grid neighbours of its PEAKS greatest local maxima, PEAK_PASSES times."""
    log_grid = np.log10(grid)
    values = difference(grid)
    inner = np.r_[True, values[1:] >= values[:-1]] & np.r_[values[:-1] >= values[1:], True]
    peaks = np.nonzero(inner)[0]
    peaks = peaks[np.argsort(values[peaks])[::-1][:PEAKS]]
    low = log_grid[np.maximum(peaks - 1, 0)]
    high = log_grid[np.minimum(peaks + 1, len(grid) - 1)]
    worst = float(values.max())
    share = np.linspace(0.0, 1.0, PEAK_POINTS)
    rows = np.arange(len(peaks))
    for _ in range(PEAK_PASSES):
        # one row of PEAK_POINTS for each peak
        points = low[:, None] + share[None, :] * (high - low)[:, None]
        found = difference(10 ** points.ravel()).reshape(points.shape)
        best = np.argmax(found, axis=1)
        worst = max(worst, float(found.max()))
        low = points[rows, np.maximum(best - 1, 0)]
        high = points[rows, np.minimum(best + 1, PEAK_POINTS - 1)]
    return worst


def shape_errors(sweep, f0, q, response=None):
    """Worst |measured - ideal| in dB for each output, f0/10 to 4 f0, both floored at FLOOR_DB."""
    check_near(sweep, f0)
    if response is None:
        response = Response(sweep)
    grid = shape_grid(sweep, f0)
    return {output: worst_difference(
                lambda frequency, output=output: shape_difference(response, output, frequency,
                                                                  f0, q), grid)
            for output in OUTPUTS}


def phase_error(sweep, output, f0, target_deg, response=None):
    """Angular distance, 0 to 180 deg, of the output's phase at f0 from target_deg."""
    if response is None:
        response = Response(sweep)
    phase = np.degrees(np.angle(response.at(output, f0)[0]))
    return float(abs((phase - target_deg + 180.0) % 360.0 - 180.0))


# Ideal phases at f0, relative to VIN: AP(f0) = -1 and HP(f0) = +jQ.
AP_PHASE_DEG = 180.0
HP_PHASE_DEG = 90.0


@dataclass
class Figures:
    f0: float
    q: float
    shape_db: float
    shape_by_output: dict
    ap_phase_err_deg: float
    hp_phase_err_deg: float


def fit_biquad(sweep):
    """(f0, Q, Response) of a sweep: f0 and Q read again REFINEMENTS times on the interpolant
    with the biquad denominator of the last reading divided out."""
    response = Response(sweep)
    for _ in range(REFINEMENTS):
        f0 = find_f0(sweep, response)
        q = find_q(sweep, f0, response)
        response = Response(sweep, f0, q)
    return f0, q, response


def measure_sweep(path, near=None):
    """Figures of one AC file, with its dense sweep near f0 merged in when `near` is given."""
    sweep = read_sweep(path, near)
    f0, q, response = fit_biquad(sweep)
    errors = shape_errors(sweep, f0, q, response)
    return Figures(
        f0=f0,
        q=q,
        shape_db=max(errors.values()),
        shape_by_output=errors,
        ap_phase_err_deg=phase_error(sweep, "ap", f0, AP_PHASE_DEG, response),
        hp_phase_err_deg=phase_error(sweep, "hp", f0, HP_PHASE_DEG, response),
    )


def measure_bench_sweep(path):
    """Figures of one AC file of a bench, with the dense sweep near f0 that it writes beside it."""
    return measure_sweep(path, near_path(path))
