"""Figures of the host-interface benches: VIN DC range, supply rejection and the AC conditions."""

from pathlib import Path

import numpy as np

from .biquad import OUTPUTS, Sweep, check_grid, fit_biquad, merge_sweeps, near_path, shape_errors
from .wrdata import MeasureError, data_lines, number_rows, read_wrdata

DC_COLUMNS = ("v-sweep", "vin", "lp", "bp", "hp", "bs", "ap")
DC_FOLLOWERS = ("lp", "bs", "ap")
DC_TOLERANCE_V = 5e-3

# Each output's DC follows VIN (LP, BS, AP) or stays at VREF (BP, HP).
IDEAL_DC = {output: (1.0 if output in DC_FOLLOWERS else 0.0) for output in DC_COLUMNS[2:]}

PSRR_OUTPUTS = ("lp", "bp", "hp")


def dc_offset(path):
    """Worst output DC from VREF, in V, with VIN at VREF."""
    data = read_wrdata(path, DC_COLUMNS)
    vin = data["vin"]
    if not vin[0] <= 0 <= vin[-1]:
        raise MeasureError(path, "VIN - VREF does not reach 0")
    return max(abs(float(np.interp(0.0, vin, data[output]))) for output in IDEAL_DC)


def dc_range(path, tolerance=DC_TOLERANCE_V):
    """(lowest, highest) VIN - VREF in V over which every output stays within `tolerance`
    of its ideal DC, taken from its own error at VIN = VREF and walking out from there."""
    # ngspice writes the swept source first, as v-sweep, and the file is sorted on it
    data = read_wrdata(path, DC_COLUMNS)
    vin = data["vin"]
    if np.any(np.diff(vin) <= 0):
        raise MeasureError(path, "VIN does not rise with the swept source")
    if not vin[0] < 0 < vin[-1]:
        raise MeasureError(path, f"VIN - VREF spans {vin[0]:g} to {vin[-1]:g} V, "
                                 "which does not contain 0")
    error = np.zeros_like(vin)
    for output, gain in IDEAL_DC.items():
        own = data[output] - gain * vin
        own = own - np.interp(0.0, vin, own)
        error = np.maximum(error, np.abs(own))

    centre = int(np.searchsorted(vin, 0.0))
    bad = np.nonzero(error > tolerance)[0]
    below = bad[bad < centre]
    above = bad[bad >= centre]
    if below.size and below[-1] == centre - 1 and error[centre] > tolerance:
        raise MeasureError(path, "the outputs miss their DC at VIN = VREF")

    # The edge is placed where the error crosses the tolerance between two points.
    def edge(inside, outside):
        share = (tolerance - error[inside]) / (error[outside] - error[inside])
        return vin[inside] + share * (vin[outside] - vin[inside])

    low = edge(below[-1] + 1, below[-1]) if below.size else vin[0]
    high = edge(above[0] - 1, above[0]) if above.size else vin[-1]
    return float(low), float(high), bool(below.size), bool(above.size)


def measure_host_dc(folder):
    """The VIN DC range of each range and the narrower of the two, as magnitudes in mV, and
    each range's worst output offset at VIN = VREF."""
    figures = {}
    for letter in ("a", "b"):
        low, high, low_found, high_found = dc_range(Path(folder) / f"host_dc_{letter}.dat")
        figures[f"vin_dc_low_{letter}_mv"] = -1e3 * low
        figures[f"vin_dc_high_{letter}_mv"] = 1e3 * high
        figures[f"vin_dc_edges_{letter}_found"] = int(low_found) + int(high_found)
        figures[f"dc_offset_{letter}_mv"] = 1e3 * dc_offset(Path(folder) / f"host_dc_{letter}.dat")
    figures["vin_dc_low_mv"] = min(figures["vin_dc_low_a_mv"], figures["vin_dc_low_b_mv"])
    figures["vin_dc_high_mv"] = min(figures["vin_dc_high_a_mv"], figures["vin_dc_high_b_mv"])
    figures["vin_dc_range_mv"] = min(figures["vin_dc_low_mv"], figures["vin_dc_high_mv"])
    return figures


def read_complex(path, names):
    """(frequency, {name: complex array}) of a wrdata file of complex vectors, where ngspice
    writes each vector's name over both its real and its imaginary column."""
    path = Path(path)
    rows = data_lines(path)
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if rows[0][1] != expected:
        raise MeasureError(path, f"columns are {' '.join(rows[0][1])}, expected "
                                 f"{' '.join(expected)}")
    if len(rows) < 4:
        raise MeasureError(path, f"{len(rows) - 1} data rows, at least 3 needed")
    values = number_rows(path, rows[1:], expected)

    frequency = values[:, 0]
    if frequency[0] <= 0:
        raise MeasureError(path, f"frequency {frequency[0]:g} is not positive")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(path, "frequencies do not rise")
    check_grid(path, frequency)
    return frequency, {name: values[:, 1 + 2 * index] + 1j * values[:, 2 + 2 * index]
                       for index, name in enumerate(names)}


def biquad_figures(sweep):
    """(f0, Q, {output: shape error in dB}) of one AC sweep."""
    f0, q, response = fit_biquad(sweep)
    return f0, q, shape_errors(sweep, f0, q, response)


def read_response(folder, name):
    """Figures of one AC file and the dense sweep near f0 that the bench writes beside it."""
    sweeps = [Sweep(path, *read_complex(path, OUTPUTS))
              for path in (Path(folder) / name, near_path(Path(folder) / name))]
    return biquad_figures(merge_sweeps(*sweeps))


def rejection_db(frequency, response, at):
    """-20 log10 |response| at frequency `at`, interpolated on a log scale of frequency."""
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz is outside the sweep")
    level = 20 * np.log10(np.abs(response))
    return float(-np.interp(np.log10(at), np.log10(frequency), level))


CONDITIONS = ("vref", "load", "vin_low", "vin_high")
IBIAS_CONDITIONS = ("ibias_low", "ibias_high", "ibias_flat")
IBIAS_LOW, IBIAS_HIGH = 0.8, 1.2


def condition_figures(base, other, name):
    f0, q, shapes = other
    return {f"{name}_f0_shift_pct": 100 * (f0 / base[0] - 1),
            f"{name}_q_shift_pct": 100 * (q / base[1] - 1),
            f"{name}_shape_db": max(shapes.values())}


def measure_host_ac(folder):
    folder = Path(folder)
    figures = {}
    for letter in ("a", "b"):
        base = read_response(folder, f"{letter}_base.dat")
        figures[f"f0_{letter}_hz"] = base[0]
        figures[f"q_{letter}"] = base[1]

        path = folder / f"{letter}_psrr.dat"
        frequency, supply = read_complex(path, ("lp", "bp", "hp"))
        for point, at in (("100hz", 100.0), ("f0", base[0]), ("10f0", 10 * base[0])):
            for output in PSRR_OUTPUTS:
                try:
                    value = rejection_db(frequency, supply[output], at)
                except ValueError as error:
                    raise MeasureError(path, str(error)) from None
                figures[f"psrr_{output}_{point}_{letter}_db"] = value

        for condition in CONDITIONS + (IBIAS_CONDITIONS if letter == "a" else ()):
            other = read_response(folder, f"{letter}_{condition}.dat")
            for key, value in condition_figures(base, other, condition).items():
                stem, _, unit = key.rpartition("_")
                figures[f"{stem}_{letter}_{unit}"] = value

    # worst over both ranges, as magnitudes
    for condition in CONDITIONS:
        figures[f"{condition}_f0_shift_pct"] = max(
            abs(figures[f"{condition}_f0_shift_{letter}_pct"]) for letter in ("a", "b"))
        figures[f"{condition}_q_shift_pct"] = max(
            abs(figures[f"{condition}_q_shift_{letter}_pct"]) for letter in ("a", "b"))
        figures[f"{condition}_shape_db"] = max(
            figures[f"{condition}_shape_{letter}_db"] for letter in ("a", "b"))
    for kind in ("f0_shift_pct", "q_shift_pct", "shape_db"):
        figures[f"vin_dc_{kind}"] = max(figures[f"vin_low_{kind}"], figures[f"vin_high_{kind}"])
    for point in ("100hz", "f0", "10f0"):
        figures[f"psrr_{point}_min_db"] = min(
            figures[f"psrr_{output}_{point}_{letter}_db"]
            for output in PSRR_OUTPUTS for letter in ("a", "b"))

    # f0 against IBIAS, range A
    low = figures["f0_a_hz"] * (1 + figures["ibias_low_f0_shift_a_pct"] / 100)
    high = figures["f0_a_hz"] * (1 + figures["ibias_high_f0_shift_a_pct"] / 100)
    figures["ibias_sensitivity"] = float(np.log(high / low) / np.log(IBIAS_HIGH / IBIAS_LOW))
    figures["ibias_q_shift_pct"] = max(abs(figures[f"{condition}_q_shift_a_pct"])
                                       for condition in IBIAS_CONDITIONS)
    return figures
