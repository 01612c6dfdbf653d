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
