import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import make_cases  # noqa: E402
from measure import OUTPUTS, measure_codes  # noqa: E402

UNIT = {"a": 1e3, "b": 10e3}
NOMINAL_F = [code + 1 for code in range(8)]
NOMINAL_Q = [4 / (code + 1) for code in range(8)]
GRID = make_cases.log_grid(10.0, 1e6, 200)


def write_codes(folder, f_codes=None, f0_at_q=None, lp_gain=None, q_at_f=None, q_at_q=None):
    """Write all 32 files. f_codes and f0_at_q hold f0 in units of 1 kHz (a) or 10 kHz (b)."""
    f_codes = f_codes or {}
    q_at_f = q_at_f or {}
    f0_at_q = f0_at_q or {}
    lp_gain = lp_gain or {}
    q_at_q = q_at_q or {}
    for name, unit in UNIT.items():
        for code in range(8):
            cases = {
                f"codes_{name}_f{code}": (f_codes.get(name, NOMINAL_F)[code],
                                           q_at_f.get(name, [2.0] * 8)[code]),
                f"codes_{name}_q{code}": (f0_at_q.get(name, [5.0] * 8)[code],
                                           q_at_q.get(name, NOMINAL_Q)[code]),
            }
            for stem, (f0, q) in cases.items():
                def outputs_at(frequency, f0=f0, q=q, gain=lp_gain.get(stem, 1.0)):
                    outputs = make_cases.biquad(frequency, f0 * unit, q)
                    outputs["lp"] = outputs["lp"] * gain
                    return outputs

                make_cases.write_sweep(folder / f"{stem}.dat", GRID, outputs_at(GRID))
                make_cases.write_near(folder / f"{stem}.dat", GRID, outputs_at)


def test_nominal_codes(tmp_path):
    write_codes(tmp_path)
    figures = measure_codes(tmp_path)
    assert list(figures) == [
        "span_a", "span_b", "monotonic_a", "monotonic_b", "step_min_a_pct", "step_min_b_pct",
        "q_min_a", "q_min_b", "q_max_a", "q_max_b", "f0_shift_a_pct", "f0_shift_b_pct",
        "q_ratio_a", "q_ratio_b", "q_code_err_a_pct", "q_code_err_b_pct", "q_every_code_min",
        "q_every_code_max", "q_code_err_pct", "shape_worst_db",
    ] + [f"shape_{output}_{name}_db" for output in OUTPUTS for name in UNIT] + [
        f"shape_{name}_{kind}{code}_db" for name in UNIT for kind in "fq" for code in range(8)]
    for name in UNIT:
        assert figures[f"span_{name}"] == pytest.approx(8.0, rel=1e-4)
        assert figures[f"monotonic_{name}"] == 1
        assert figures[f"step_min_{name}_pct"] == pytest.approx(100 / 7, abs=0.01)
        assert figures[f"f0_shift_{name}_pct"] < 0.01
        assert figures[f"q_ratio_{name}"] == pytest.approx(8.0, rel=2e-3)
        assert figures[f"q_min_{name}"] == pytest.approx(2.0, rel=1e-3)
        assert figures[f"q_max_{name}"] == pytest.approx(2.0, rel=1e-3)
        assert figures[f"q_code_err_{name}_pct"] < 0.3
    assert figures["shape_worst_db"] < 0.05


@pytest.mark.parametrize("f_codes_a", [
    [1, 2, 3, 2.85, 5, 6, 5.88, 8],
    [1, 2, 3, 2.94, 5, 6, 5.7, 8],
])
def test_one_falling_step_in_either_place(tmp_path, f_codes_a):
    write_codes(tmp_path, f_codes={"a": f_codes_a})
    figures = measure_codes(tmp_path)
    assert figures["monotonic_a"] == 0
    assert figures["step_min_a_pct"] == pytest.approx(-5.0, abs=0.01)
    assert figures["span_a"] == pytest.approx(8.0, rel=1e-4)
    assert figures["monotonic_b"] == 1
    assert figures["step_min_b_pct"] == pytest.approx(100 / 7, abs=0.01)


def test_span_follows_the_end_codes(tmp_path):
    write_codes(tmp_path, f_codes={"b": [1.2, 2, 3, 4, 5, 6, 7, 7.5]})
    figures = measure_codes(tmp_path)
    assert figures["span_b"] == pytest.approx(7.5 / 1.2, rel=1e-4)
    assert figures["span_a"] == pytest.approx(8.0, rel=1e-4)


@pytest.mark.parametrize("first, last", [(1.03, 0.96), (0.96, 1.03)])
def test_f0_shift_takes_the_largest_move_either_way(tmp_path, first, last):
    write_codes(tmp_path, f0_at_q={"b": [5 * first] + [5.0] * 6 + [5 * last]})
    figures = measure_codes(tmp_path)
    assert figures["f0_shift_b_pct"] == pytest.approx(4.0, abs=0.01)
    assert figures["f0_shift_a_pct"] < 0.01


def test_f0_shift_is_taken_from_q_code_1(tmp_path):
    write_codes(tmp_path, f0_at_q={"a": [5.0, 5.2] + [5.0] * 6})
    assert measure_codes(tmp_path)["f0_shift_a_pct"] == pytest.approx(100 * (1 - 5 / 5.2),
                                                                      abs=0.01)


@pytest.mark.parametrize("worse, better", [("codes_a_f0", "codes_b_q7"),
                                           ("codes_b_q7", "codes_a_f0")])
def test_shape_worst_over_all_files_either_way(tmp_path, worse, better):
    write_codes(tmp_path, lp_gain={worse: 10 ** (3 / 20), better: 10 ** (2 / 20)})
    assert measure_codes(tmp_path)["shape_worst_db"] == pytest.approx(3.0, abs=0.01)


def test_each_code_has_its_own_shape(tmp_path):
    write_codes(tmp_path, lp_gain={"codes_b_f7": 10 ** (1.5 / 20), "codes_b_q0": 10 ** (2 / 20)})
    figures = measure_codes(tmp_path)
    assert figures["shape_b_f7_db"] == pytest.approx(1.5, abs=0.01)
    assert figures["shape_b_q0_db"] == pytest.approx(2.0, abs=0.01)
    assert figures["shape_a_f7_db"] < 0.01
    assert figures["shape_b_q1_db"] < 0.01


@pytest.mark.parametrize("q_a, q_b", [
    ([2.0, 1.4, 2.0, 2.0, 2.0, 2.0, 2.0, 2.0], [2.0, 2.0, 2.0, 2.0, 2.0, 2.0, 2.9, 2.0]),
    ([2.0, 2.0, 2.0, 2.0, 2.0, 2.0, 2.9, 2.0], [2.0, 1.4, 2.0, 2.0, 2.0, 2.0, 2.0, 2.0]),
])
def test_q_over_f_codes_picks_the_extremes_in_either_range(tmp_path, q_a, q_b):
    write_codes(tmp_path, q_at_f={"a": q_a, "b": q_b})
    figures = measure_codes(tmp_path)
    assert figures["q_min_a"] == pytest.approx(min(q_a), rel=2e-3)
    assert figures["q_max_b"] == pytest.approx(max(q_b), rel=2e-3)
    assert figures["q_every_code_min"] == pytest.approx(1.4, rel=2e-3)
    assert figures["q_every_code_max"] == pytest.approx(2.9, rel=2e-3)


@pytest.mark.parametrize("high, low", [("a", "b"), ("b", "a")])
def test_q_code_error_takes_the_worst_code_of_either_range(tmp_path, high, low):
    q_high = [4 / (code + 1) for code in range(8)]
    q_high[7] = 0.5 * 1.25
    q_low = [4 / (code + 1) for code in range(8)]
    q_low[0] = 4 * 0.9
    figures = measure_codes_with_q(tmp_path, {high: q_high, low: q_low})
    assert figures[f"q_code_err_{high}_pct"] == pytest.approx(25.0, abs=0.5)
    assert figures[f"q_code_err_{low}_pct"] == pytest.approx(10.0, abs=0.5)
    assert figures["q_code_err_pct"] == pytest.approx(25.0, abs=0.5)


def measure_codes_with_q(folder, q_at_q):
    write_codes(folder, q_at_q=q_at_q)
    return measure_codes(folder)
