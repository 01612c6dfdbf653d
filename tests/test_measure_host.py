import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import make_cases  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.host import (DC_COLUMNS, dc_range, measure_host_ac, measure_host_dc,  # noqa: E402
                          read_complex, rejection_db)

OUTPUTS = ("lp", "bp", "hp", "bs", "ap")


# VIN DC range

def write_dc(path, descending=False, offset=0.0):
    """LP leaves VIN above +0.2 V and HP leaves VREF below -0.15 V, each at 50 mV/V, so a
    5 mV tolerance ends the range at -0.25 V and +0.3 V."""
    vin = np.linspace(-0.4, 0.4, 161) + offset
    lp = vin + 2e-3 + 0.05 * np.clip(vin - 0.2, 0, None)
    hp = -1e-3 + 0.05 * np.clip(-0.15 - vin, 0, None)
    columns = [vin + 0.6, vin, lp, np.full_like(vin, 3e-3), hp, vin, vin - 1e-3]
    if descending:
        columns = [column[::-1] for column in columns]
    make_cases.write_wrdata(path, list(DC_COLUMNS), columns)
    return path


@pytest.mark.parametrize("descending", [False, True])
def test_dc_range_edges(tmp_path, descending):
    low, high, low_found, high_found = dc_range(write_dc(tmp_path / "host_dc.dat", descending))
    assert low == pytest.approx(-0.25, abs=1e-9)
    assert high == pytest.approx(0.30, abs=1e-9)
    assert low_found and high_found


@pytest.mark.parametrize("narrow", ["a", "b"])
def test_dc_range_figures_are_magnitudes_of_the_narrower_range(tmp_path, narrow):
    write_dc(tmp_path / "host_dc_a.dat")
    write_dc(tmp_path / "host_dc_b.dat")
    vin = np.linspace(-0.4, 0.4, 161)
    lp = vin + 0.05 * np.clip(vin - 0.1, 0, None)
    make_cases.write_wrdata(tmp_path / f"host_dc_{narrow}.dat", list(DC_COLUMNS),
                            [vin + 0.6, vin, lp, 0 * vin, 0 * vin, vin, vin])
    figures = measure_host_dc(tmp_path)
    assert figures["vin_dc_low_mv"] == pytest.approx(250.0, abs=1e-6)
    assert figures["vin_dc_high_mv"] == pytest.approx(200.0, abs=1e-6)
    assert figures["vin_dc_range_mv"] == pytest.approx(200.0, abs=1e-6)
    assert figures[f"vin_dc_edges_{narrow}_found"] == 1
    # LP sits 2 mV and BP 3 mV off VREF in the wider range, and nothing in the narrower
    other = "b" if narrow == "a" else "a"
    assert figures[f"dc_offset_{other}_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures[f"dc_offset_{narrow}_mv"] == pytest.approx(0.0, abs=1e-6)


def test_dc_range_needs_both_ranges(tmp_path):
    write_dc(tmp_path / "host_dc_a.dat")
    with pytest.raises(MeasureError, match="host_dc_b.dat: file not found"):
        measure_host_dc(tmp_path)


def test_dc_range_to_the_end_of_the_sweep(tmp_path):
    vin = np.linspace(-0.1, 0.1, 41)
    columns = [vin + 0.6, vin, vin, 0 * vin, 0 * vin, vin, vin]
    make_cases.write_wrdata(tmp_path / "host_dc.dat", list(DC_COLUMNS), columns)
    low, high, low_found, high_found = dc_range(tmp_path / "host_dc.dat")
    assert (low, high) == pytest.approx((-0.1, 0.1))
    assert not low_found and not high_found


def test_dc_range_needs_vref_inside(tmp_path):
    with pytest.raises(MeasureError, match="does not contain 0"):
        dc_range(write_dc(tmp_path / "host_dc.dat", offset=0.5))


@pytest.mark.parametrize("damage, fault", [
    (lambda text: text.replace(" hp ", " hq ", 1), "columns are"),
    (lambda text: text[:-30], "truncated"),
    (lambda text: text.replace("e-01", "e-0x", 1), "is not a number"),
])
def test_dc_range_broken(tmp_path, damage, fault):
    path = write_dc(tmp_path / "host_dc.dat")
    path.write_text(damage(path.read_text()))
    with pytest.raises(MeasureError, match=fault):
        dc_range(path)


# AC files of complex vectors

def write_complex(path, frequency, responses):
    """As ngspice writes complex vectors: each name over its real and imaginary columns."""
    names, columns = ["frequency"], [frequency]
    for name, response in responses.items():
        names += [name, name]
        columns += [response.real, response.imag]
    make_cases.write_wrdata(path, names, columns)
    return path


def write_response(path, frequency, f0, q):
    """A biquad response as bench host_ac writes it, and its dense sweep near f0 beside it."""
    write_complex(path, frequency, make_cases.biquad(frequency, f0, q))
    near = make_cases.near_frequencies(frequency, make_cases.biquad(frequency, f0, q)["lp"])
    write_complex(make_cases.near_path(path), near, make_cases.biquad(near, f0, q))
    return path


def grid(f0):
    return make_cases.log_grid(f0 / 500, f0 * 20, 50)


def test_complex_read(tmp_path):
    frequency = grid(5e3)
    response = make_cases.biquad(frequency, 5e3, 2)
    path = write_complex(tmp_path / "a_base.dat", frequency, response)
    read_frequency, outputs = read_complex(path, OUTPUTS)
    assert np.allclose(read_frequency, frequency)
    assert np.allclose(outputs["bp"], response["bp"], rtol=1e-7)


@pytest.mark.parametrize("damage, fault", [
    (lambda text: text.replace(" bp              bp", " bp              hp", 1), "columns are"),
    (lambda text: text[:-30], "truncated"),
    (lambda text: text.replace("e+0", "x+0", 7), "not a number"),
    (lambda text: "\n".join(line for number, line in enumerate(text.splitlines())
                            if number != 60) + "\n", "grid breaks"),
])
def test_complex_broken(tmp_path, damage, fault):
    frequency = grid(5e3)
    path = write_complex(tmp_path / "a_base.dat", frequency,
                         make_cases.biquad(frequency, 5e3, 2))
    path.write_text(damage(path.read_text()))
    with pytest.raises(MeasureError, match=fault):
        read_complex(path, OUTPUTS)


def test_rejection_at_a_point():
    frequency = make_cases.log_grid(10, 1e5, 50)
    response = 0.01 * (1 + 1j * frequency / 1e3)
    assert rejection_db(frequency, response, 10.0) == pytest.approx(40.0, abs=1e-3)
    assert rejection_db(frequency, response, 1e4) == pytest.approx(20.0 - 0.043, abs=0.01)
    with pytest.raises(ValueError):
        rejection_db(frequency, response, 2e5)


# host_ac

CONDITIONS = {
    "base": (1.0, 2.0), "vref": (1.0, 2.0), "load": (1.02, 2.0), "vin_low": (1.0, 2.1),
    "vin_high": (0.97, 1.9), "ibias_low": (0.8, 2.0), "ibias_high": (1.2, 2.02),
    "ibias_flat": (1.05, 2.0),
}


def write_host_ac(folder, f0_a=5e3, f0_b=5e4, supply=(0.01, 0.02, 0.005)):
    for letter, f0 in (("a", f0_a), ("b", f0_b)):
        frequency = grid(f0)
        for condition, (scale, q) in CONDITIONS.items():
            if condition.startswith("ibias") and letter == "b":
                continue
            if letter == "b" and condition == "load":
                scale, q = 0.99, 2.0
            write_response(folder / f"{letter}_{condition}.dat", frequency, f0 * scale, q)
        write_complex(folder / f"{letter}_psrr.dat", frequency,
                      {name: np.full(len(frequency), value, dtype=complex)
                       for name, value in zip(("lp", "bp", "hp"), supply)})


def test_host_ac_figures(tmp_path):
    write_host_ac(tmp_path)
    figures = measure_host_ac(tmp_path)
    assert figures["f0_a_hz"] == pytest.approx(5e3, rel=1e-3)
    assert figures["q_b"] == pytest.approx(2.0, rel=1e-3)
    assert figures["load_f0_shift_a_pct"] == pytest.approx(2.0, abs=0.05)
    assert figures["load_f0_shift_b_pct"] == pytest.approx(-1.0, abs=0.05)
    assert figures["load_f0_shift_pct"] == pytest.approx(2.0, abs=0.05)
    assert figures["vin_high_f0_shift_pct"] == pytest.approx(3.0, abs=0.05)
    assert figures["vin_low_q_shift_pct"] == pytest.approx(5.0, abs=0.05)
    assert figures["vin_high_q_shift_pct"] == pytest.approx(5.0, abs=0.05)
    assert figures["vin_dc_f0_shift_pct"] == pytest.approx(3.0, abs=0.05)
    assert figures["vin_dc_q_shift_pct"] == pytest.approx(5.0, abs=0.05)
    assert figures["vref_shape_db"] < 0.05
    assert figures["psrr_lp_100hz_a_db"] == pytest.approx(40.0, abs=1e-3)
    assert figures["psrr_hp_f0_b_db"] == pytest.approx(46.02, abs=0.01)
    assert figures["psrr_f0_min_db"] == pytest.approx(33.98, abs=0.01)
    assert figures["ibias_sensitivity"] == pytest.approx(1.0, abs=0.005)
    assert figures["ibias_flat_f0_shift_a_pct"] == pytest.approx(5.0, abs=0.05)
    assert figures["ibias_q_shift_pct"] == pytest.approx(1.0, abs=0.05)


def test_host_ac_sensitivity_of_a_square_root(tmp_path):
    write_host_ac(tmp_path)
    frequency = grid(5e3)
    for name, ratio in (("ibias_low", 0.8), ("ibias_high", 1.2)):
        write_response(tmp_path / f"a_{name}.dat", frequency, 5e3 * math.sqrt(ratio), 2.0)
    assert measure_host_ac(tmp_path)["ibias_sensitivity"] == pytest.approx(0.5, abs=0.005)


def test_host_ac_missing_condition(tmp_path):
    write_host_ac(tmp_path)
    (tmp_path / "b_vin_low.dat").unlink()
    with pytest.raises(MeasureError, match="b_vin_low.dat: file not found"):
        measure_host_ac(tmp_path)


def test_host_ac_missing_dense_sweep(tmp_path):
    write_host_ac(tmp_path)
    (tmp_path / "a_load_near.dat").unlink()
    with pytest.raises(MeasureError, match="a_load_near.dat: file not found"):
        measure_host_ac(tmp_path)
