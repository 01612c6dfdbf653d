import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import make_cases  # noqa: E402
from measure import (OUTPUTS, MeasureError, ideal, measure_ac, measure_sweep,  # noqa: E402
                     near_path, read_sweep)

ONE_DB = 10 ** (1 / 20)


def write_case(path, f0, q, per_decade=500, low=10.0, high=1e6, descending=False, near=True,
               **changes):
    """Biquad sweep with some outputs replaced by a function of (frequency, ideal output), and
    the dense sweep near f0 that a bench writes beside it, unless near is False."""
    def outputs_at(frequency):
        outputs = make_cases.biquad(frequency, f0, q)
        for output, change in changes.items():
            outputs[output] = change(frequency, outputs[output])
        return outputs

    frequency = make_cases.log_grid(low, high, per_decade)
    make_cases.write_sweep(path, frequency, outputs_at(frequency), descending)
    if near:
        make_cases.write_near(path, frequency, outputs_at, descending)
    return path


def measured(path):
    """Figures of a sweep with its dense sweep near f0, where write_case wrote one."""
    near = near_path(path)
    return measure_sweep(path, near if near.exists() else None)


def scaled(factor):
    return lambda frequency, response: factor * response


def rotated(degrees):
    return lambda frequency, response: response * np.exp(1j * np.radians(degrees))


# f0 and Q recovery

@pytest.mark.parametrize("per_decade", [20, 50, 200, 500])
@pytest.mark.parametrize("q", [0.5, 2.0, 4.0])
@pytest.mark.parametrize("f0", [1300.0, 5000.0, 37300.0])
def test_f0_and_q_within_a_tenth_of_a_percent(tmp_path, f0, q, per_decade):
    result = measured(write_case(tmp_path / "ac.dat", f0, q, per_decade))
    assert result.f0 == pytest.approx(f0, rel=1e-3)
    assert result.q == pytest.approx(q, rel=1e-3)


def test_lowest_q_at_lowest_code_from_10_hz(tmp_path):
    result = measured(write_case(tmp_path / "ac.dat", 1000.0, 0.5, per_decade=200))
    assert result.f0 == pytest.approx(1000.0, rel=1e-4)
    assert result.q == pytest.approx(0.5, rel=1e-3)


def test_double_f0_reads_double(tmp_path):
    low = measured(write_case(tmp_path / "low.dat", 5000.0, 2.0))
    high = measured(write_case(tmp_path / "high.dat", 10000.0, 2.0))
    assert high.f0 / low.f0 == pytest.approx(2.0, rel=1e-4)
    assert high.q == pytest.approx(low.q, rel=1e-4)


def test_lp_gain_of_two_keeps_f0_and_q_and_costs_6_db(tmp_path):
    result = measured(write_case(tmp_path / "ac.dat", 5000.0, 2.0, lp=scaled(2.0)))
    assert result.f0 == pytest.approx(5000.0, rel=1e-4)
    assert result.q == pytest.approx(2.0, rel=1e-3)
    assert result.shape_by_output["lp"] == pytest.approx(20 * math.log10(2), abs=0.005)


def test_inverted_lp_counts_lag_from_its_own_dc_phase(tmp_path):
    result = measured(write_case(tmp_path / "ac.dat", 5000.0, 2.0, lp=scaled(-1.0)))
    assert result.f0 == pytest.approx(5000.0, rel=1e-4)
    assert result.q == pytest.approx(2.0, rel=1e-3)
    assert result.shape_db < 0.005


def test_decreasing_frequency_gives_the_same_figures(tmp_path):
    changes = {"bp": scaled(ONE_DB), "ap": rotated(7.0)}
    rising = measured(write_case(tmp_path / "up.dat", 5000.0, 2.0, per_decade=50,
                                      **changes))
    falling = measured(write_case(tmp_path / "down.dat", 5000.0, 2.0, per_decade=50,
                                       descending=True, **changes))
    assert falling == rising


def test_f0_on_a_grid_point(tmp_path):
    # Q is taken against |LP| at 10 Hz, which is 0.009 % above |LP(0)| here.
    lowest = make_cases.biquad(np.array([10.0]), 1000.0, 2.0)["lp"][0]
    result = measured(write_case(tmp_path / "ac.dat", 1000.0, 2.0, per_decade=20,
                                      high=1e5))
    assert result.f0 == pytest.approx(1000.0, rel=1e-6)
    assert result.q == pytest.approx(2.0 / abs(lowest), rel=1e-6)


def test_f0_on_a_grid_point_with_an_exact_notch(tmp_path):
    result = measured(write_case(tmp_path / "ac.dat", 1000.0, 2.0, per_decade=200))
    assert result.shape_db < 1e-3


# shape figure

def test_ideal_outputs_at_f0():
    values = {output: complex(ideal(output, 5000.0, 5000.0, 2.0)) for output in OUTPUTS}
    assert values["lp"] == pytest.approx(-2j)
    assert values["bp"] == pytest.approx(2.0)
    assert values["hp"] == pytest.approx(2j)
    assert values["bs"] == pytest.approx(0.0)
    assert values["ap"] == pytest.approx(-1.0)


@pytest.mark.parametrize("q", [0.5, 2.0, 4.0])
def test_shape_of_an_exact_biquad_is_zero(tmp_path, q):
    result = measured(write_case(tmp_path / "ac.dat", 5000.0, q))
    assert result.shape_db < 0.005


@pytest.mark.parametrize("per_decade, limit_db", [(20, 0.1), (50, 0.02)])
@pytest.mark.parametrize("q", [0.5, 2.0, 4.0])
@pytest.mark.parametrize("f0", [1300.0, 5000.0, 37300.0])
def test_shape_of_an_exact_biquad_on_a_coarse_sweep(tmp_path, f0, q, per_decade, limit_db):
    result = measured(write_case(tmp_path / "ac.dat", f0, q, per_decade))
    assert result.shape_db < limit_db


@pytest.mark.parametrize("pole_ratio", [3.0, 10.0])
@pytest.mark.parametrize("q", [0.5, 2.0, 4.0])
def test_parasitic_pole_reads_the_same_at_50_and_500_points(tmp_path, q, pole_ratio):
    # A real pole at 3 f0 puts the measured f0 4 % below the pole pair, so the divided-out
    # denominator is off.
    def pole(frequency, response):
        return response / (1 + 1j * frequency / (pole_ratio * 5000.0))

    changes = {output: pole for output in OUTPUTS}
    coarse = measured(write_case(tmp_path / "coarse.dat", 5000.0, q, per_decade=50,
                                      **changes))
    fine = measured(write_case(tmp_path / "fine.dat", 5000.0, q, **changes))
    assert coarse.f0 == pytest.approx(fine.f0, rel=1e-3)
    assert coarse.q == pytest.approx(fine.q, rel=1e-3)
    assert coarse.shape_db == pytest.approx(fine.shape_db, abs=0.02)


@pytest.mark.parametrize("output", OUTPUTS)
def test_one_output_one_db_high(tmp_path, output):
    result = measured(write_case(tmp_path / "ac.dat", 5000.0, 2.0,
                                      **{output: scaled(ONE_DB)}))
    assert result.shape_db == pytest.approx(1.0, abs=0.005)
    others = [result.shape_by_output[other] for other in OUTPUTS if other != output]
    assert max(others) < 0.005


@pytest.mark.parametrize("first, second", [("lp", "ap"), ("ap", "lp"), ("bp", "bs")])
def test_shape_takes_the_worst_output_in_either_order(tmp_path, first, second):
    changes = {first: scaled(ONE_DB), second: scaled(ONE_DB ** 2)}
    result = measured(write_case(tmp_path / "ac.dat", 5000.0, 2.0, **changes))
    assert result.shape_db == pytest.approx(2.0, abs=0.005)


def test_bandpass_floor_is_20_db_below_its_peak(tmp_path):
    # BP at f0/3 is 20.6 dB below its peak of Q = 4, so halving the skirt below is not scored.
    def skirt_halved(frequency, response):
        return np.where(frequency < 8000.0 / 3, 0.5 * response, response)

    result = measured(write_case(tmp_path / "ac.dat", 8000.0, 4.0, bp=skirt_halved))
    assert result.shape_by_output["bp"] < 0.005


def raised_beyond(low, high, factor):
    def change(frequency, response):
        return np.where((frequency < low) | (frequency > high), factor * response, response)
    return change


def raised_smoothly(factor, below=None, above=None, scale=0.006):
    """Raised by factor below or above a centre frequency, on a tanh ramp in dB whose scale (in
    decades) spans three sweep points; six scales from its centre it is within 1e-5 of its end."""
    def change(frequency, response):
        x = np.log10(frequency)
        if below is not None:
            share = 0.5 - 0.5 * np.tanh((x - np.log10(below)) / scale)
        else:
            share = 0.5 + 0.5 * np.tanh((x - np.log10(above)) / scale)
        return response * factor ** share
    return change


@pytest.mark.xfail(strict=True, reason="a step of the response between two sweep points: the "
                                       "cubic through the points on either side overshoots the "
                                       "1 dB step by 0.06 dB between them")
def test_shape_grid_ends_at_a_tenth_and_four_times_f0(tmp_path):
    inside = {"bs": raised_beyond(0.11 * 5000.0, 1e9, ONE_DB),
              "hp": raised_beyond(0.0, 3.7 * 5000.0, ONE_DB ** 2)}
    result = measured(write_case(tmp_path / "inside.dat", 5000.0, 2.0, **inside))
    assert result.shape_by_output["bs"] == pytest.approx(1.0, abs=0.005)
    assert result.shape_by_output["hp"] == pytest.approx(2.0, abs=0.005)

    outside = {"bs": raised_beyond(0.099 * 5000.0, 1e9, ONE_DB),
               "hp": raised_beyond(0.0, 4.05 * 5000.0, ONE_DB)}
    result = measured(write_case(tmp_path / "outside.dat", 5000.0, 2.0, **outside))
    assert result.shape_db < 0.005


def test_shape_grid_ends_at_a_tenth_and_four_times_f0_with_smooth_edges(tmp_path):
    # ramps centred 10**(6 * 0.006) = 1.086 times inside or outside the grid's ends
    edge = 10 ** (6 * 0.006)
    inside = {"bs": raised_smoothly(ONE_DB, below=0.1 * 5000.0 * edge),
              "hp": raised_smoothly(ONE_DB ** 2, above=4 * 5000.0 / edge)}
    result = measured(write_case(tmp_path / "inside.dat", 5000.0, 2.0, **inside))
    assert result.shape_by_output["bs"] == pytest.approx(1.0, abs=0.005)
    assert result.shape_by_output["hp"] == pytest.approx(2.0, abs=0.005)

    outside = {"bs": raised_smoothly(ONE_DB, below=0.1 * 5000.0 / edge),
               "hp": raised_smoothly(ONE_DB, above=4 * 5000.0 * edge)}
    result = measured(write_case(tmp_path / "outside.dat", 5000.0, 2.0, **outside))
    assert result.shape_db < 0.005


def test_finite_notch_30_db_reads_its_error_where_the_ideal_leaves_the_floor(tmp_path):
    # At f0 both lie under the floor. The ideal leaves it 2.5 % from f0, where the 30 dB notch
    # still stands 0.41 dB above it.
    def notch(frequency, response):
        return make_cases.finite_notch(frequency, 1000.0, 2.0, 30.0)

    result = measured(write_case(tmp_path / "ac.dat", 1000.0, 2.0, per_decade=200,
                                      bs=notch))
    expected = true_shape_db("bs", lambda f: make_cases.finite_notch(f, 1000.0, 2.0, 30.0),
                             1000.0, 2.0)
    assert expected == pytest.approx(0.41, abs=0.01)
    assert result.shape_by_output["bs"] == pytest.approx(expected, abs=0.02)


def test_finite_notch_15_db_fails_by_more_than_5_db(tmp_path):
    # 5 dB over the floor at f0, and 6.2 dB where the ideal leaves the floor
    def notch(frequency, response):
        return make_cases.finite_notch(frequency, 1000.0, 2.0, 15.0)

    result = measured(write_case(tmp_path / "ac.dat", 1000.0, 2.0, per_decade=200,
                                      bs=notch))
    expected = true_shape_db("bs", lambda f: make_cases.finite_notch(f, 1000.0, 2.0, 15.0),
                             1000.0, 2.0)
    assert expected > 6.0
    assert result.shape_db == pytest.approx(expected, abs=0.02)


def test_shape_grid_beyond_the_sweep_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="shape grid"):
        measured(write_case(tmp_path / "ac.dat", 5000.0, 2.0, high=15e3))
    with pytest.raises(MeasureError, match="shape grid"):
        measured(write_case(tmp_path / "ac.dat", 5000.0, 2.0, low=700.0))


def test_sweep_that_stops_below_f0_has_no_f0(tmp_path):
    with pytest.raises(MeasureError, match="f0 not found"):
        measured(write_case(tmp_path / "ac.dat", 5000.0, 2.0, high=3000.0))


# phase checks

def test_true_allpass_and_highpass_have_no_phase_error(tmp_path):
    result = measured(write_case(tmp_path / "ac.dat", 5000.0, 2.0))
    assert result.ap_phase_err_deg < 0.01
    assert result.hp_phase_err_deg < 0.01


def test_vin_copy_on_ap_is_180_deg_off(tmp_path):
    def vin(frequency, response):
        return np.ones_like(response)

    result = measured(write_case(tmp_path / "ac.dat", 5000.0, 2.0, ap=vin))
    assert result.ap_phase_err_deg == pytest.approx(180.0, abs=0.01)
    assert result.shape_by_output["ap"] < 0.005


def test_inverted_hp_is_180_deg_off(tmp_path):
    result = measured(write_case(tmp_path / "ac.dat", 5000.0, 2.0, hp=scaled(-1.0)))
    assert result.hp_phase_err_deg == pytest.approx(180.0, abs=0.01)
    assert result.shape_by_output["hp"] < 0.005


@pytest.mark.parametrize("degrees", [10.0, -25.0, 170.0])
def test_phase_error_is_the_angular_distance(tmp_path, degrees):
    result = measured(write_case(tmp_path / "ac.dat", 5000.0, 2.0,
                                      ap=rotated(degrees), hp=rotated(-degrees)))
    assert result.ap_phase_err_deg == pytest.approx(abs(degrees), abs=0.01)
    assert result.hp_phase_err_deg == pytest.approx(abs(degrees), abs=0.01)


# ac bench figures

def write_ac_pair(folder, changes_a, changes_b):
    write_case(folder / "ac_a.dat", 5000.0, 2.0, **changes_a)
    write_case(folder / "ac_b.dat", 50000.0, 2.0, **changes_b)


def test_ac_names_and_values(tmp_path):
    write_ac_pair(tmp_path, {}, {})
    figures = measure_ac(tmp_path)
    assert list(figures) == [
        "f0_a_hz", "f0_b_hz", "q_a", "q_b", "shape_db",
        "ap_phase_err_a_deg", "ap_phase_err_b_deg", "hp_phase_err_a_deg",
        "hp_phase_err_b_deg", "phase_err_deg",
    ] + [f"shape_{output}_{name}_db" for output in OUTPUTS for name in ("a", "b")]
    assert figures["f0_a_hz"] == pytest.approx(5000.0, rel=1e-4)
    assert figures["f0_b_hz"] == pytest.approx(50000.0, rel=1e-4)
    assert figures["q_a"] == pytest.approx(2.0, rel=1e-3)
    assert figures["q_b"] == pytest.approx(2.0, rel=1e-3)
    assert figures["shape_db"] < 0.005
    assert figures["phase_err_deg"] < 0.01


@pytest.mark.parametrize("worse", ["a", "b"])
def test_ac_shape_takes_the_worse_file(tmp_path, worse):
    better = "b" if worse == "a" else "a"
    changes = {worse: {"hp": scaled(ONE_DB ** 2)}, better: {"lp": scaled(ONE_DB)}}
    write_ac_pair(tmp_path, changes["a"], changes["b"])
    assert measure_ac(tmp_path)["shape_db"] == pytest.approx(2.0, abs=0.005)


@pytest.mark.parametrize("ap_a, hp_b", [(10.0, 25.0), (25.0, 10.0)])
def test_ac_phase_takes_the_worst_of_four(tmp_path, ap_a, hp_b):
    write_ac_pair(tmp_path, {"ap": rotated(ap_a)}, {"hp": rotated(hp_b)})
    figures = measure_ac(tmp_path)
    assert figures["ap_phase_err_a_deg"] == pytest.approx(ap_a, abs=0.01)
    assert figures["hp_phase_err_b_deg"] == pytest.approx(hp_b, abs=0.01)
    assert figures["ap_phase_err_b_deg"] < 0.01
    assert figures["hp_phase_err_a_deg"] < 0.01
    assert figures["phase_err_deg"] == pytest.approx(25.0, abs=0.01)


def test_ac_shape_by_output(tmp_path):
    write_ac_pair(tmp_path, {"bs": scaled(ONE_DB)}, {"lp": scaled(ONE_DB ** 2)})
    figures = measure_ac(tmp_path)
    assert figures["shape_bs_a_db"] == pytest.approx(1.0, abs=0.005)
    assert figures["shape_lp_b_db"] == pytest.approx(2.0, abs=0.005)
    assert figures["shape_lp_a_db"] < 0.005


# shape peak between the points of the shape grid

def true_shape_db(output, response, f0, q):
    """Worst error of one analytic output on a grid of 2 million points, f0/10 to 4 f0."""
    frequency = f0 * np.geomspace(0.1, 4.0, 2_000_001)
    gain_db = 20 * math.log10(q if output == "bp" else 1.0)
    floor = 10 ** (-20 / 20)
    measured = np.maximum(np.abs(response(frequency)) / 10 ** (gain_db / 20), floor)
    wanted = np.maximum(np.abs(ideal(output, frequency, f0, q)) / 10 ** (gain_db / 20), floor)
    return float(np.max(np.abs(20 * np.log10(measured / wanted))))


@pytest.mark.parametrize("ratio", [1.005, 1.01, 1.014])
@pytest.mark.parametrize("q", [0.5, 2.0, 4.0])
def test_bandstop_notch_above_f0_on_a_dense_sweep(tmp_path, q, ratio):
    # The error of a notch 0.5 to 1.4 % above f0 peaks in a band narrower than a step of a
    # grid of 40 points a decade, where the ideal notch leaves the floor.
    def notch(frequency, response):
        return make_cases.offset_notch(frequency, 5000.0, q, ratio)

    result = measure_sweep(write_case(tmp_path / "ac.dat", 5000.0, q, per_decade=1000,
                                      near=False, bs=notch))
    expected = true_shape_db("bs", lambda f: make_cases.offset_notch(f, 5000.0, q, ratio),
                             5000.0, q)
    assert result.shape_by_output["bs"] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("ratio", [1.005, 1.01, 1.014])
@pytest.mark.parametrize("q", [0.5, 2.0, 4.0])
def test_bandstop_notch_above_f0_as_a_bench_sweeps_it(tmp_path, q, ratio):
    # 50 points a decade over four decades and 500 a decade from f0/1.2 to 1.2 f0
    def notch(frequency, response):
        return make_cases.offset_notch(frequency, 5000.0, q, ratio)

    result = measured(write_case(tmp_path / "ac.dat", 5000.0, q, per_decade=50, bs=notch))
    expected = true_shape_db("bs", lambda f: make_cases.offset_notch(f, 5000.0, q, ratio),
                             5000.0, q)
    assert result.shape_by_output["bs"] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("per_decade", [50, 200])
def test_shape_without_a_dense_sweep_near_f0_is_an_error(tmp_path, per_decade):
    path = write_case(tmp_path / "ac.dat", 5000.0, 2.0, per_decade=per_decade, near=False)
    with pytest.raises(MeasureError, match="points a decade"):
        measure_sweep(path)


def test_dense_sweep_replaces_the_main_points_in_its_span(tmp_path):
    path = write_case(tmp_path / "ac.dat", 5000.0, 2.0, per_decade=50)
    sweep = read_sweep(path, near_path(path))
    near = read_sweep(near_path(path)).frequency
    inside = (sweep.frequency >= near[0]) & (sweep.frequency <= near[-1])
    assert np.array_equal(sweep.frequency[inside], near)
    steps = np.diff(np.log10(sweep.frequency))
    assert steps.min() > 0.99 / make_cases.NEAR_PER_DECADE
    assert np.allclose(sweep.outputs["bs"], make_cases.biquad(sweep.frequency, 5000.0, 2.0)["bs"],
                       rtol=1e-7, atol=1e-7)
