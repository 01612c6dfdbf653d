#!/usr/bin/env python3
"""Analytic biquad sweeps and transient records in ngspice wrdata format."""

import argparse
from pathlib import Path

import numpy as np

OUTPUTS = ("lp", "bp", "hp", "bs", "ap")

# The benches sweep each AC case a second time at 500 points a decade around f0, into a file
# named as the first with _near before its suffix.
NEAR_PER_DECADE = 500
NEAR_MARGIN = 1.15


def log_grid(low, high, per_decade):
    count = int(np.floor(per_decade * np.log10(high / low) + 1e-9)) + 1
    return low * 10 ** (np.arange(count) / per_decade)


def biquad(frequency, f0, q):
    s = 1j * frequency / f0
    denominator = s ** 2 + s / q + 1
    return {
        "lp": 1 / denominator,
        "bp": s / denominator,
        "hp": s ** 2 / denominator,
        "bs": (s ** 2 + 1) / denominator,
        "ap": (s ** 2 - s / q + 1) / denominator,
    }


def finite_notch(frequency, f0, q, depth_db):
    """Bandstop whose notch at f0 is depth_db below the passband."""
    s = 1j * frequency / f0
    q_zero = q * 10 ** (depth_db / 20)
    return (s ** 2 + s / q_zero + 1) / (s ** 2 + s / q + 1)


def offset_notch(frequency, f0, q, ratio):
    """Bandstop whose notch sits at ratio times f0, over the poles of f0 and q."""
    s = 1j * frequency / f0
    return ((s / ratio) ** 2 + 1) / (s ** 2 + s / q + 1)


def write_wrdata(path, names, columns):
    # Same layout as ngspice: 16-character fields, "% .8e" values.
    rows = np.column_stack(columns)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def near_path(path):
    path = Path(path)
    return path.with_name(f"{path.stem}_near{path.suffix}")


def near_frequencies(frequency, lp):
    """The dense grid that a bench sweeps beside a main sweep of LP on `frequency`: from 15 %
    under the last point where LP lags its DC phase by less than 90 deg to 15 % over the next,
    within the main sweep. None where LP never lags that far."""
    order = np.argsort(frequency)
    frequency, lp = frequency[order], lp[order]
    phase = np.unwrap(np.angle(lp))
    lag = np.pi * np.floor(phase[0] / np.pi + 0.5) - phase
    past = np.nonzero(lag >= np.pi / 2)[0]
    if past.size == 0:
        return None
    before = frequency[max(past[0] - 1, 0)]
    near_low = max(frequency[0], before / NEAR_MARGIN)
    near_high = min(frequency[-1], frequency[past[0]] * NEAR_MARGIN)
    return log_grid(near_low, near_high, NEAR_PER_DECADE) if near_low < near_high else None


def write_near(path, frequency, outputs_at, descending=False):
    """The dense sweep beside the sweep at path, on the grid of near_frequencies;
    outputs_at(frequency) gives the outputs. Nothing is written where LP never lags 90 deg."""
    near = near_frequencies(frequency, outputs_at(frequency)["lp"])
    if near is not None:
        write_sweep(near_path(path), near, outputs_at(near), descending)


def write_sweep(path, frequency, outputs, descending=False):
    order = np.argsort(frequency)
    if descending:
        order = order[::-1]
    names, columns = ["frequency"], [frequency[order]]
    for output in OUTPUTS:
        names += [f"{output}_re", f"{output}_im"]
        columns += [outputs[output][order].real, outputs[output][order].imag]
    write_wrdata(path, names, columns)


def uneven_times(end, mean_step, seed):
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.3, 1.7, int(2 * end / mean_step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < end]
    return np.append(time, end)


def harmonic_signal(time, frequency, amplitudes, phases, offset=0.0):
    signal = np.full_like(time, offset)
    for order, (amplitude, phase) in enumerate(zip(amplitudes, phases), 1):
        signal += amplitude * np.sin(2 * np.pi * order * frequency * time + phase)
    return signal


def write_transient(path, time, lp):
    write_wrdata(path, ["time", "lp"], [time, lp])


def write_noise(path, output, frequency, density):
    write_wrdata(path, ["frequency", output], [frequency, density])


def write_allpass(path, frequency, f0, q):
    response = biquad(frequency, f0, q)["ap"]
    write_wrdata(path, ["frequency", "ap_re", "ap_im"], [frequency, response.real, response.imag])


def write_figures(folder, figures, log="run.log"):
    """A run folder whose log prints each figure as 'name = value'."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def write_examples(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # ac bench, middle codes
    for name, f0 in (("a", 5e3), ("b", 50e3)):
        frequency = log_grid(10.0, 1e6, 100)
        write_sweep(folder / f"ac_{name}.dat", frequency, biquad(frequency, f0, 2.0))
        write_near(folder / f"ac_{name}.dat", frequency, lambda grid, f0=f0: biquad(grid, f0, 2.0))

    # codes bench, F = 5 of range A a little below F = 4
    for name, unit in (("a", 1e3), ("b", 10e3)):
        frequency = log_grid(10.0, 1e6, 100)
        for code in range(8):
            f0 = unit * (code + 1) * (0.78 if (name, code) == ("a", 5) else 1.0)
            write_sweep(folder / f"codes_{name}_f{code}.dat", frequency,
                        biquad(frequency, f0, 2.0))
            write_near(folder / f"codes_{name}_f{code}.dat", frequency,
                       lambda grid, f0=f0: biquad(grid, f0, 2.0))
            write_sweep(folder / f"codes_{name}_q{code}.dat", frequency,
                        biquad(frequency, 5 * unit, 4 / (code + 1)))
            write_near(folder / f"codes_{name}_q{code}.dat", frequency,
                       lambda grid, unit=unit, code=code: biquad(grid, 5 * unit, 4 / (code + 1)))

    # thd bench, f0/4 of range A
    frequency = 1250.0
    time = uneven_times(10.37 / frequency, 1 / (500 * frequency), seed=1)
    lp = harmonic_signal(time, frequency, (50e-3, 0.5e-3, 0.25e-3), (0.3, 1.1, -0.7))
    write_transient(folder / "thd.dat", time, lp)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Write example bench files for measure.")
    parser.add_argument("folder", type=Path)
    write_examples(parser.parse_args().folder)
