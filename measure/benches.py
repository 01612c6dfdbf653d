"""Figures of the ac and codes benches from the files they write."""

from pathlib import Path

from .biquad import OUTPUTS, measure_bench_sweep

CODES = range(8)
Q_CODE_NOMINAL = 1


def measure_ac(directory):
    directory = Path(directory)
    a, b = (measure_bench_sweep(directory / f"ac_{name}.dat") for name in ("a", "b"))
    phase_errors = {
        "ap_phase_err_a_deg": a.ap_phase_err_deg,
        "ap_phase_err_b_deg": b.ap_phase_err_deg,
        "hp_phase_err_a_deg": a.hp_phase_err_deg,
        "hp_phase_err_b_deg": b.hp_phase_err_deg,
    }
    return {
        "f0_a_hz": a.f0,
        "f0_b_hz": b.f0,
        "q_a": a.q,
        "q_b": b.q,
        "shape_db": max(a.shape_db, b.shape_db),
        **phase_errors,
        "phase_err_deg": max(phase_errors.values()),
        **output_shapes({"a": [a], "b": [b]}),
    }


def output_shapes(sweeps_by_range):
    """Shape error of each output in each range, worst over that range's sweeps."""
    figures = {}
    for output in OUTPUTS:
        for name, sweeps in sweeps_by_range.items():
            figures[f"shape_{output}_{name}_db"] = max(
                sweep.shape_by_output[output] for sweep in sweeps)
    return figures


def code_figures(name, f0_by_f, q_by_f, f0_by_q, q_by_q):
    """Span, monotonicity, step, Q over F, f0 shift and Q ratio of range `name`."""
    steps = [f0_by_f[code + 1] / f0_by_f[code] - 1 for code in CODES[:-1]]
    return {
        f"span_{name}": f0_by_f[7] / f0_by_f[0],
        f"monotonic_{name}": 1 if all(step > 0 for step in steps) else 0,
        f"step_min_{name}_pct": 100 * min(steps),
        f"q_min_{name}": min(q_by_f),
        f"q_max_{name}": max(q_by_f),
        f"f0_shift_{name}_pct": 100 * max(abs(f0 / f0_by_q[Q_CODE_NOMINAL] - 1)
                                          for f0 in f0_by_q),
        f"q_ratio_{name}": q_by_q[0] / q_by_q[7],
        f"q_code_err_{name}_pct": 100 * max(abs(q / q_nominal(code) - 1)
                                             for code, q in zip(CODES, q_by_q)),
    }


def q_nominal(code):
    """Q of the code table, 4/(Qc + 1)."""
    return 4 / (code + 1)


def measure_codes(directory):
    directory = Path(directory)
    by_range = {}
    shapes = []
    sweeps_by_f = {}
    by_code = {}
    for name in ("a", "b"):
        by_f = [measure_bench_sweep(directory / f"codes_{name}_f{code}.dat") for code in CODES]
        by_q = [measure_bench_sweep(directory / f"codes_{name}_q{code}.dat") for code in CODES]
        by_range[name] = code_figures(name, [result.f0 for result in by_f],
                                      [result.q for result in by_f],
                                      [result.f0 for result in by_q],
                                      [result.q for result in by_q])
        shapes += [result.shape_db for result in by_f + by_q]
        sweeps_by_f[name] = by_f
        for kind, results in (("f", by_f), ("q", by_q)):
            for code, result in zip(CODES, results):
                by_code[f"shape_{name}_{kind}{code}_db"] = result.shape_db

    # a and b side by side for each figure
    figures = {}
    for a_key, b_key in zip(by_range["a"], by_range["b"]):
        figures[a_key] = by_range["a"][a_key]
        figures[b_key] = by_range["b"][b_key]
    figures["q_every_code_min"] = min(figures["q_min_a"], figures["q_min_b"])
    figures["q_every_code_max"] = max(figures["q_max_a"], figures["q_max_b"])
    figures["q_code_err_pct"] = max(figures["q_code_err_a_pct"], figures["q_code_err_b_pct"])
    figures["shape_worst_db"] = max(shapes)

    # each output over the F codes at Q code 1
    figures.update(output_shapes(sweeps_by_f))

    # each code's own file: F codes at Q code 1, then Q codes at F = 4
    figures.update(by_code)
    return figures
