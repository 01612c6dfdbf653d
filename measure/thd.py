"""Distortion from the transient records of the thd and rated-input benches."""

import math

import numpy as np

from .wrdata import MeasureError, read_wrdata

THD_COLUMNS = ("time", "lp")
RATED_COLUMNS = ("time", "vin", "lp", "bp", "hp", "bs", "ap", "frequency")
SWEEP_COLUMNS = ("time", "vin", "lp", "bp", "frequency")
MIN_PERIODS = 4
POINTS_PER_PERIOD = 256
HARMONICS = range(2, 11)
RATED_DBC = -40.0

# The deck writes its input frequency with six digits, so the column may wander by that much.
FREQUENCY_TOLERANCE = 1e-5

# Slopes of THD against input, in dB a dB, that an extrapolated rated input may assume:
# second-order distortion rises one for one and third-order two for one.
SLOPE_RANGE = (1.0, 2.0)


def harmonics(path, time, signal, frequency):
    """Return (THD in dBc, fundamental amplitude in V) of `signal` at `frequency`."""
    # whole periods at the end of the last half
    # The small margin keeps a record of exactly 2N periods from rounding down to N - 1.
    period = 1.0 / frequency
    end = time[-1]
    half = (end - time[0]) / 2
    periods = int(np.floor(half / period * (1 + 1e-12)))
    if periods < MIN_PERIODS:
        raise MeasureError(path, f"last half of the record holds {half / period:.2f} periods "
                                 f"of {frequency:g} Hz, at least {MIN_PERIODS} needed")

    # uniform resampling
    count = periods * POINTS_PER_PERIOD
    uniform = end - periods * period + np.arange(count) * (period / POINTS_PER_PERIOD)
    resampled = np.interp(uniform, time, signal)

    # spectrum
    amplitude = np.abs(np.fft.rfft(resampled)) * 2 / count
    fundamental = amplitude[periods]
    if fundamental == 0:
        raise MeasureError(path, f"no signal at {frequency:g} Hz")
    overtones = np.array([amplitude[order * periods] for order in HARMONICS])
    thd_dbc = 20 * np.log10(np.sqrt(np.sum(overtones ** 2)) / fundamental)
    return float(thd_dbc), float(fundamental)


def measure_thd(path, frequency):
    """Return (THD in dBc, fundamental amplitude in V) of LP at `frequency`."""
    data = read_wrdata(path, THD_COLUMNS)
    return harmonics(path, data["time"], data["lp"], frequency)


def read_tone(path, columns):
    """({column: array}, input frequency) of a record whose frequency column holds one value."""
    data = read_wrdata(path, columns)
    column = data["frequency"]
    frequency = float(np.median(column))
    if not frequency > 0:
        raise MeasureError(path, f"input frequency {frequency:g} Hz is not positive")
    if np.any(np.abs(column / frequency - 1) > FREQUENCY_TOLERANCE):
        raise MeasureError(path, "the frequency column is not one value")
    return data, frequency


def tone(path, columns, outputs):
    """{output: (THD in dBc, fundamental in V)} of each output, the input among them."""
    data, frequency = read_tone(path, columns)
    found = {output: harmonics(path, data["time"], data[output], frequency)
             for output in outputs}
    return found, frequency


def measure_rated(path):
    """THD and fundamental of every output of the rated-input bench, with the BS notch."""
    found, frequency = tone(path, RATED_COLUMNS, ("vin", "lp", "bp", "hp", "bs", "ap"))
    vin = found["vin"][1]
    figures = {"rated_f0_hz": frequency, "rated_vin_mvpp": 2e3 * vin}
    for output in ("bp", "lp", "hp", "ap"):
        thd_dbc, fundamental = found[output]
        figures[f"{output}_rated_thd_dbc"] = thd_dbc
        figures[f"{output}_rated_mv"] = fundamental * 1e3
    figures["bs_rated_mv"] = found["bs"][1] * 1e3
    figures["bs_notch_db"] = 20 * math.log10(vin / found["bs"][1])
    return figures


BRACKETED, EXTENDED, AT_LEAST, AT_MOST = 1, 0, 2, 3


def rated_input(points, target=RATED_DBC):
    """(input at which THD reaches `target`, how it was found).

    `points` are (input, THD in dBc) pairs, at least two with distinct inputs. Between two
    points the THD is interpolated on a log scale of input (BRACKETED). Outside them it is
    extended from the nearest two with their slope, held between the limits of SLOPE_RANGE
    (EXTENDED). Where THD does not rise with the input there, no slope can be trusted, and the
    answer is the largest input tested when every point is under the target (AT_LEAST) or the
    smallest when every point is over it (AT_MOST).
    """
    points = sorted(points)
    if len(points) < 2 or len({value for value, _ in points}) < len(points):
        raise ValueError("at least two distinct inputs are needed")
    if any(value <= 0 for value, _ in points):
        raise ValueError("inputs must be positive")
    for (low, thd_low), (high, thd_high) in zip(points, points[1:]):
        if thd_low <= target <= thd_high:
            share = (target - thd_low) / (thd_high - thd_low) if thd_high > thd_low else 0.0
            return math.exp(math.log(low) + share * math.log(high / low)), BRACKETED

    above = points[0][1] > target
    if above:
        (base, thd_base), (other, thd_other) = points[0], points[1]
    else:
        (other, thd_other), (base, thd_base) = points[-2], points[-1]
    slope = (thd_base - thd_other) / (20 * math.log10(base / other))
    if slope <= 0:
        return base, AT_MOST if above else AT_LEAST
    slope = min(max(slope, SLOPE_RANGE[0]), SLOPE_RANGE[1])
    return base * 10 ** ((target - thd_base) / (20 * slope)), EXTENDED


def measure_rated_sweep(folder):
    """Figures of one rated-sweep run: THD and fundamentals at both inputs, rated inputs."""
    figures = {}
    for index in (1, 2):
        outputs, frequency = tone(folder / f"rated_{index}.dat", SWEEP_COLUMNS,
                                  ("vin", "lp", "bp"))
        figures["frequency_hz"] = frequency
        figures[f"vin{index}_vpp"] = 2 * outputs["vin"][1]
        for output in ("lp", "bp"):
            figures[f"{output}_thd{index}_dbc"] = outputs[output][0]
            figures[f"{output}{index}_vpp"] = 2 * outputs[output][1]
    for output in ("lp", "bp"):
        points = [(figures[f"vin{index}_vpp"], figures[f"{output}_thd{index}_dbc"])
                  for index in (1, 2)]
        try:
            rated, how = rated_input(points)
        except ValueError as error:
            raise MeasureError(folder, f"{output}: {error}") from None
        gain = figures[f"{output}2_vpp"] / figures["vin2_vpp"]
        figures[f"{output}_rated_vpp"] = rated
        figures[f"{output}_swing_vpp"] = rated * gain
        figures[f"{output}_rated_how"] = how
    return figures
