"""Figures gathered from the run folders of a signoff sim: per corner, and over mismatch samples."""

import csv
import math
import re
from pathlib import Path

import numpy as np

from .wrdata import MeasureError

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
LOGS = ("run.log", "post.log")


def figures_of(folder):
    """Every 'name = number' line that the deck and its post script printed in one run folder."""
    folder = Path(folder)
    figures = {}
    for name in LOGS:
        path = folder / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            figures[match.group(1)] = value
    return figures


def runs_of(bench_folder):
    """{run name: folder} of one bench, e.g. tt, tt_sample_3, fast_hot_low."""
    bench_folder = Path(bench_folder)
    if not bench_folder.is_dir():
        raise MeasureError(bench_folder, "no such bench folder")
    runs = {path.name: path for path in sorted(bench_folder.iterdir()) if path.is_dir()}
    if not runs:
        raise MeasureError(bench_folder, "holds no run folders")
    return runs


def sample_number(name):
    match = re.search(r"_sample_(\d+)$", name)
    return int(match.group(1)) if match else None


def collect(bench_folder, names, samples):
    """({run: {figure: value or None}}, [failure]) over the sample runs or the corner runs."""
    table, failures = {}, []
    for run, folder in runs_of(bench_folder).items():
        if (sample_number(run) is not None) != samples:
            continue
        figures = figures_of(folder)
        missing = [name for name in names if name not in figures]
        if missing:
            failures.append(MeasureError(folder, f"no figure {', '.join(missing)} (run failed?)"))
        for name in names:
            if name in figures and not math.isfinite(figures[name]):
                failures.append(MeasureError(folder, f"{name} is {figures[name]}"))
        table[run] = {name: figures[name] if name in figures and math.isfinite(figures[name])
                      else None for name in names}
    if not table:
        kind = "sample" if samples else "corner"
        raise MeasureError(bench_folder, f"holds no {kind} runs")
    return table, failures


def gather(bench_folder, names, samples):
    """{run: {figure: value}} over the sample runs (samples=True) or the corner runs."""
    table, failures = collect(bench_folder, names, samples)
    if failures:
        raise failures[0]
    return table


def write_samples(table, names, path):
    """One row a sample, in sample order, with an empty cell for a figure the run lacks."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["sample"] + list(names))
        for run in sorted(table, key=sample_number):
            row = table[run]
            writer.writerow([sample_number(run)] + ["" if row[name] is None else f"{row[name]:.7g}"
                                                    for name in names])


def statistics(table, names):
    """{figure: (count, mean, sigma, least, greatest)}, sigma with n - 1."""
    result = {}
    for name in names:
        values = np.array([row[name] for row in table.values()])
        sigma = float(values.std(ddof=1)) if len(values) > 1 else math.nan
        result[name] = (len(values), float(values.mean()), sigma,
                        float(values.min()), float(values.max()))
    return result
