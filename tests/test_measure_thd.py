import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import make_cases  # noqa: E402
from measure import MeasureError, measure_thd  # noqa: E402

FREQUENCY = 1250.0
PHASES = (0.3, 1.1, -0.7, 0.2, 2.0, -1.5, 0.9, 0.4, -2.2, 1.7, 0.6)


def write_record(path, amplitudes, periods=10.37, offset=0.01, seed=1, points_per_period=500):
    time = make_cases.uneven_times(periods / FREQUENCY, 1 / (points_per_period * FREQUENCY),
                                   seed)
    lp = make_cases.harmonic_signal(time, FREQUENCY, amplitudes, PHASES, offset)
    make_cases.write_transient(path, time, lp)
    return path


def test_known_harmonics_on_uneven_steps(tmp_path):
    path = write_record(tmp_path / "thd.dat", (50e-3, 0.5e-3, 0.25e-3))
    thd_dbc, fundamental = measure_thd(path, FREQUENCY)
    assert thd_dbc == pytest.approx(20 * math.log10(math.hypot(0.5, 0.25) / 50), abs=0.05)
    assert thd_dbc == pytest.approx(-39.03, abs=0.05)
    assert fundamental == pytest.approx(50e-3, rel=1e-3)


def test_tenth_harmonic_counts_and_eleventh_does_not(tmp_path):
    tenth = [50e-3] + [0.0] * 8 + [0.5e-3]
    thd_dbc, _ = measure_thd(write_record(tmp_path / "tenth.dat", tenth), FREQUENCY)
    assert thd_dbc == pytest.approx(-40.0, abs=0.05)

    eleventh = [50e-3, 0.5e-3] + [0.0] * 8 + [5e-3]
    thd_dbc, _ = measure_thd(write_record(tmp_path / "eleventh.dat", eleventh), FREQUENCY)
    assert thd_dbc == pytest.approx(-40.0, abs=0.05)


def test_only_the_last_half_is_measured(tmp_path):
    time = make_cases.uneven_times(12.6 / FREQUENCY, 1 / (500 * FREQUENCY), seed=2)
    lp = make_cases.harmonic_signal(time, FREQUENCY, (50e-3, 0.5e-3), PHASES)
    settling = time < 0.45 * time[-1]
    lp[settling] += 10e-3 * np.sin(4 * np.pi * FREQUENCY * time[settling])
    path = tmp_path / "thd.dat"
    make_cases.write_transient(path, time, lp)
    thd_dbc, _ = measure_thd(path, FREQUENCY)
    assert thd_dbc == pytest.approx(-40.0, abs=0.05)


@pytest.mark.parametrize("periods", [8.0, 9.99])
def test_four_periods_in_the_last_half_are_enough(tmp_path, periods):
    path = write_record(tmp_path / "thd.dat", (50e-3, 0.5e-3), periods=periods)
    thd_dbc, _ = measure_thd(path, FREQUENCY)
    assert thd_dbc == pytest.approx(-40.0, abs=0.05)


def test_short_record_is_an_error(tmp_path):
    path = write_record(tmp_path / "thd.dat", (50e-3, 0.5e-3), periods=7.9)
    with pytest.raises(MeasureError, match="at least 4 needed"):
        measure_thd(path, FREQUENCY)


def test_wrong_frequency_misses_the_fundamental(tmp_path):
    path = write_record(tmp_path / "thd.dat", (50e-3, 0.5e-3, 0.25e-3))
    _, fundamental = measure_thd(path, 2 * FREQUENCY)
    assert fundamental < 5e-3


# rated input

from measure.thd import (AT_LEAST, AT_MOST, BRACKETED, EXTENDED, RATED_COLUMNS,  # noqa: E402
                         SWEEP_COLUMNS, measure_rated, measure_rated_sweep, rated_input)


def write_tone(path, columns, signals, frequency=FREQUENCY, periods=16.2, seed=3):
    time = make_cases.uneven_times(periods / frequency, 1 / (400 * frequency), seed)
    values = [time]
    for name in columns[1:]:
        if name == "frequency":
            values.append(np.full_like(time, frequency))
        else:
            values.append(make_cases.harmonic_signal(time, frequency, signals[name], PHASES))
    make_cases.write_wrdata(path, list(columns), values)
    return path


RATED_SIGNALS = {"vin": (5e-3,), "lp": (10e-3, 0.1e-3), "bp": (10e-3, 0.0, 0.2e-3),
                 "hp": (10e-3, 1e-3), "bs": (0.05e-3,), "ap": (5e-3, 0.0, 5e-6)}


def test_rated_figures(tmp_path):
    figures = measure_rated(write_tone(tmp_path / "rated.dat", RATED_COLUMNS, RATED_SIGNALS))
    assert figures["rated_f0_hz"] == pytest.approx(FREQUENCY)
    assert figures["rated_vin_mvpp"] == pytest.approx(10.0, rel=1e-3)
    assert figures["bp_rated_thd_dbc"] == pytest.approx(-33.98, abs=0.05)
    assert figures["lp_rated_thd_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["hp_rated_thd_dbc"] == pytest.approx(-20.0, abs=0.05)
    assert figures["ap_rated_thd_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert figures["bp_rated_mv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["bs_notch_db"] == pytest.approx(40.0, abs=0.05)


def test_rated_frequency_column_must_be_one_value(tmp_path):
    path = write_tone(tmp_path / "rated.dat", RATED_COLUMNS, RATED_SIGNALS)
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[-1] = f"{2 * FREQUENCY:.8e}"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not one value"):
        measure_rated(path)


@pytest.mark.parametrize("damage, fault", [
    (lambda text: text[:-30], "truncated"),
    (lambda text: text.replace(" bp ", " bq ", 1), "columns are"),
    (lambda text: "", "file is empty"),
])
def test_rated_broken_record(tmp_path, damage, fault):
    path = write_tone(tmp_path / "rated.dat", RATED_COLUMNS, RATED_SIGNALS)
    path.write_text(damage(path.read_text()))
    with pytest.raises(MeasureError, match=fault):
        measure_rated(path)


def test_rated_missing_record(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        measure_rated(tmp_path / "rated.dat")


@pytest.mark.parametrize("points", [[(10e-3, -50.0), (40e-3, -30.0)],
                                    [(40e-3, -30.0), (10e-3, -50.0)]])
def test_rated_input_between_points(points):
    value, how = rated_input(points)
    assert how == BRACKETED
    assert value == pytest.approx(20e-3, rel=1e-6)


def test_rated_input_above_and_below_the_points():
    # second order, one dB a dB
    value, how = rated_input([(10e-3, -60.0), (20e-3, -60.0 + 20 * math.log10(2))])
    assert how == EXTENDED
    assert value == pytest.approx(100e-3, rel=1e-6)

    # third order, two dB a dB, from points above the target
    lower = -25.0 - 40 * math.log10(2)
    value, how = rated_input([(20e-3, -25.0), (10e-3, lower)])
    assert how == EXTENDED
    assert value == pytest.approx(10e-3 * 10 ** ((-40 - lower) / 40), rel=1e-6)

    # a shallow curve is held at one dB a dB
    value, how = rated_input([(10e-3, -50.0), (20e-3, -49.0)])
    assert how == EXTENDED
    assert value == pytest.approx(20e-3 * 10 ** (9 / 20), rel=1e-6)


@pytest.mark.parametrize("points, expected", [
    ([(10e-3, -50.0), (20e-3, -50.0)], (20e-3, AT_LEAST)),
    ([(10e-3, -45.0), (20e-3, -52.0)], (20e-3, AT_LEAST)),
    ([(10e-3, -30.0), (20e-3, -35.0)], (10e-3, AT_MOST)),
])
def test_rated_input_where_thd_does_not_rise(points, expected):
    assert rated_input(points) == pytest.approx(expected)
    assert rated_input(points[::-1]) == pytest.approx(expected)


@pytest.mark.parametrize("points", [[(10e-3, -50.0)], [(10e-3, -50.0), (10e-3, -30.0)],
                                    [(0.0, -50.0), (10e-3, -30.0)]])
def test_rated_input_needs_two_distinct_positive_inputs(points):
    with pytest.raises(ValueError):
        rated_input(points)


def test_rated_sweep_run(tmp_path):
    small = {"vin": (10e-3,), "lp": (20e-3, 0.2e-3), "bp": (5e-3, 0.0, 0.005e-3)}
    large = {"vin": (40e-3,), "lp": (80e-3, 8e-3), "bp": (20e-3, 0.0, 0.32e-3)}
    write_tone(tmp_path / "rated_1.dat", SWEEP_COLUMNS, small)
    write_tone(tmp_path / "rated_2.dat", SWEEP_COLUMNS, large, seed=4)
    figures = measure_rated_sweep(tmp_path)
    assert figures["vin1_vpp"] == pytest.approx(20e-3, rel=1e-3)
    assert figures["lp_thd1_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["lp_rated_vpp"] == pytest.approx(20e-3, rel=0.01)
    assert figures["lp_rated_how"] == BRACKETED
    assert figures["lp_swing_vpp"] == pytest.approx(40e-3, rel=0.01)
    # BP: -60 dBc and -36.1 dBc, third order, so -40 dBc at 10^(20/24.08) of the smaller input
    assert figures["bp_rated_vpp"] == pytest.approx(20e-3 * 10 ** (20 / 24.08 * math.log10(4)),
                                                     rel=0.01)
    assert figures["bp_rated_how"] == BRACKETED


def test_rated_sweep_needs_both_runs(tmp_path):
    write_tone(tmp_path / "rated_1.dat", SWEEP_COLUMNS,
               {"vin": (10e-3,), "lp": (20e-3, 0.2e-3), "bp": (5e-3, 0.0, 0.005e-3)})
    with pytest.raises(MeasureError, match="rated_2.dat: file not found"):
        measure_rated_sweep(tmp_path)
