"""LP distortion from the transient record of the thd benches."""

import numpy as np

from .wrdata import MeasureError, read_wrdata

THD_COLUMNS = ("time", "lp")
MIN_PERIODS = 4
POINTS_PER_PERIOD = 256
HARMONICS = range(2, 11)


def measure_thd(path, frequency):
    """Return (THD in dBc, fundamental amplitude in V) of LP at `frequency`."""
    data = read_wrdata(path, THD_COLUMNS)
    time, signal = data["time"], data["lp"]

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
    harmonics = np.array([amplitude[order * periods] for order in HARMONICS])
    thd_dbc = 20 * np.log10(np.sqrt(np.sum(harmonics ** 2)) / fundamental)
    return float(thd_dbc), float(fundamental)
