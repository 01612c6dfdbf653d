"""CSV records of the long runs: code sweeps, noise densities, group delay and supply current."""

import csv
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .biquad import check_grid, measure_bench_sweep
from .records import figures_of
from .wrdata import MeasureError, read_wrdata

RANGES = (0, 1)
CODES = range(8)
BANDS = {0: "a", 1: "b"}
NOISE_OUTPUTS = ("lp", "bp", "hp")


@dataclass
class Table:
    """Rows in CSV order, and one line for each value that could not be measured."""

    header: tuple
    rows: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    def add(self, *values):
        self.rows.append(list(values))

    def fail(self, where, fault):
        self.failures.append(f"{where}: {fault}")

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(path, "w", newline="") as stream:
            writer = csv.writer(stream, lineterminator="\n")
            writer.writerow(self.header)
            writer.writerows([[cell(value) for value in row] for row in self.rows])


def cell(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def run_folder(bench_folder, corner, **parameters):
    """Folder of one run, named by signoff sim after the corner and each --at parameter by name."""
    name = corner + "".join(f"_{key}_{float(parameters[key])}" for key in sorted(parameters))
    return Path(bench_folder) / name


def check_bench_folder(bench_folder):
    bench_folder = Path(bench_folder)
    if not bench_folder.is_dir():
        raise MeasureError(bench_folder, "no such bench folder")
    return bench_folder


def figure_or_fail(table, folder, name, where):
    """A figure the run printed, or None with a failure."""
    if not folder.is_dir():
        table.fail(where, f"{folder} is missing (run not made?)")
        return None
    figures = figures_of(folder)
    if name not in figures:
        table.fail(where, f"{folder}: no figure {name} (run failed?)")
        return None
    if not math.isfinite(figures[name]):
        table.fail(where, f"{folder}: {name} is {figures[name]}")
        return None
    return figures[name]


# every F code against every Q code

SWEEP_HEADER = ("corner", "range", "fcode", "qcode", "f0_hz", "q", "shape_db",
                "ap_phase_err_deg")


def sweeps(bench_folder, corners):
    bench_folder = check_bench_folder(bench_folder)
    table = Table(SWEEP_HEADER)
    for corner in corners:
        for range_pin in RANGES:
            for fcode in CODES:
                folder = run_folder(bench_folder, corner, fcode=fcode)
                for qcode in CODES:
                    path = folder / f"sweep_{BANDS[range_pin]}_q{qcode}.dat"
                    try:
                        figures = measure_bench_sweep(path)
                    except MeasureError as error:
                        table.fail(f"{corner} range {range_pin} F {fcode} Q {qcode}", error)
                        table.add(corner, range_pin, fcode, qcode, None, None, None, None)
                        continue
                    table.add(corner, range_pin, fcode, qcode, figures.f0, figures.q,
                              figures.shape_db, figures.ap_phase_err_deg)
    return table


def sweep_summary(table):
    """Extremes of each corner and range, over the points that were measured."""
    lines = ["corner range points f0_least_hz f0_greatest_hz q_least q_greatest "
             "shape_worst_db ap_phase_err_worst_deg"]
    groups = {}
    for row in table.rows:
        groups.setdefault((row[0], row[1]), []).append(row)
    for (corner, range_pin), rows in groups.items():
        good = [row for row in rows if row[4] is not None]
        if not good:
            lines.append(f"{corner} {range_pin} 0/{len(rows)}")
            continue
        f0, q, shape, phase = (np.array([row[k] for row in good]) for k in (4, 5, 6, 7))
        lines.append(f"{corner} {range_pin} {len(good)}/{len(rows)} {f0.min():.5g} "
                     f"{f0.max():.5g} {q.min():.4g} {q.max():.4g} {shape.max():.3g} "
                     f"{phase.max():.3g}")
    return lines


# noise

NOISE_HEADER = ("corner", "range", "frequency_hz", "lp_v_rthz", "bp_v_rthz", "hp_v_rthz")
NOISE_TOP_HEADER = ("corner", "range", "fcode", "lp_noise_uv")


def noise_spectrum(path, output):
    data = read_wrdata(path, ("frequency", output))
    frequency, density = data["frequency"], data[output]
    if frequency[0] <= 0:
        raise MeasureError(path, f"frequency {frequency[0]:g} is not positive")
    check_grid(path, frequency)
    if np.any(density < 0):
        raise MeasureError(path, f"negative noise density at {frequency[density < 0][0]:g} Hz")
    return frequency, density


def noise_density(bench_folder, corners, fcode):
    """LP, BP and HP densities on the grid of the first file that reads."""
    bench_folder = check_bench_folder(bench_folder)
    table = Table(NOISE_HEADER)
    for corner in corners:
        folder = run_folder(bench_folder, corner, fcode=fcode)
        for range_pin in RANGES:
            where = f"{corner} range {range_pin}"
            spectra = {}
            for output in NOISE_OUTPUTS:
                path = folder / f"noise_{BANDS[range_pin]}_{output}.dat"
                try:
                    spectra[output] = noise_spectrum(path, output)
                except MeasureError as error:
                    table.fail(where, error)
            if not spectra:
                table.add(corner, range_pin, None, None, None, None)
                continue

            # a file on another grid is a failure of that output, not of the others
            frequency = next(iter(spectra.values()))[0]
            for output, (other, _) in list(spectra.items()):
                if len(other) != len(frequency) or not np.allclose(other, frequency, rtol=1e-6):
                    table.fail(where, f"{output} was swept on another frequency grid")
                    del spectra[output]
            for index, point in enumerate(frequency):
                values = [spectra[output][1][index] if output in spectra else None
                          for output in NOISE_OUTPUTS]
                table.add(corner, range_pin, float(point), *values)
    return table


def noise_top(bench_folder, corners, fcode):
    bench_folder = check_bench_folder(bench_folder)
    table = Table(NOISE_TOP_HEADER)
    for corner in corners:
        folder = run_folder(bench_folder, corner, fcode=fcode)
        for range_pin in RANGES:
            value = figure_or_fail(table, folder, f"lp_noise_{BANDS[range_pin]}_uv",
                                   f"{corner} range {range_pin} F {fcode}")
            table.add(corner, range_pin, fcode, value)
    return table


# allpass group delay

GROUP_DELAY_HEADER = ("corner", "range", "frequency_hz", "ap_group_delay_s")


def group_delay(path):
    """(frequency, -d(phase)/d(omega)) of AP over VIN, on the sweep's own points."""
    data = read_wrdata(path, ("frequency", "ap_re", "ap_im"))
    frequency = data["frequency"]
    if frequency[0] <= 0:
        raise MeasureError(path, f"frequency {frequency[0]:g} is not positive")
    check_grid(path, frequency)
    response = data["ap_re"] + 1j * data["ap_im"]
    if np.any(response == 0):
        raise MeasureError(path, "AP is zero, its phase is undefined")

    # One step must not turn the phase by half a turn, or unwrapping guesses.
    phase = np.unwrap(np.angle(response))
    jump = np.abs(np.diff(phase)).max()
    if jump > np.pi / 2:
        raise MeasureError(path, f"phase turns {np.degrees(jump):.0f} deg in one step, "
                                 "sweep too coarse")
    return frequency, -log_derivative(phase, frequency) / (2 * np.pi * frequency)


def log_derivative(values, frequency):
    """d(values)/d(ln f) on a log grid, fourth order inside and second order at the ends."""
    x = np.log(frequency)
    derivative = np.gradient(values, x, edge_order=2)
    if len(x) >= 5:
        step = np.median(np.diff(x))
        derivative[2:-2] = (values[:-4] - 8 * values[1:-3] + 8 * values[3:-1]
                            - values[4:]) / (12 * step)
    return derivative


def group_delays(bench_folder, corners):
    bench_folder = check_bench_folder(bench_folder)
    table = Table(GROUP_DELAY_HEADER)
    for corner in corners:
        for range_pin in RANGES:
            path = bench_folder / corner / f"group_delay_{BANDS[range_pin]}.dat"
            try:
                frequency, delay = group_delay(path)
            except MeasureError as error:
                table.fail(f"{corner} range {range_pin}", error)
                table.add(corner, range_pin, None, None)
                continue
            for point, value in zip(frequency, delay):
                table.add(corner, range_pin, float(point), float(value))
    return table


def group_delay_summary(table):
    lines = ["corner range delay_lowest_s delay_peak_s peak_hz"]
    groups = {}
    for row in table.rows:
        if row[2] is not None:
            groups.setdefault((row[0], row[1]), []).append(row)
    for (corner, range_pin), rows in groups.items():
        peak = max(rows, key=lambda row: row[3])
        lines.append(f"{corner} {range_pin} {rows[0][3]:.4g} {peak[3]:.4g} {peak[2]:.5g}")
    return lines


# supply current against code

SUPPLY_HEADER = ("corner", "range", "fcode", "qcode", "idd_ua")


def supply_codes(bench_folder, corners, qcodes):
    bench_folder = check_bench_folder(bench_folder)
    table = Table(SUPPLY_HEADER)
    for corner in corners:
        for range_pin in RANGES:
            for qcode in qcodes:
                for fcode in CODES:
                    folder = run_folder(bench_folder, corner, fcode=fcode, qcode=qcode)
                    value = figure_or_fail(table, folder, f"idd_{BANDS[range_pin]}_ua",
                                           f"{corner} range {range_pin} F {fcode} Q {qcode}")
                    table.add(corner, range_pin, fcode, qcode, value)
    return table
