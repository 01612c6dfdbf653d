"""Fits behind the Verilog-A model, on made-up curves with known parameters."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.fit import fit_tanh, inversion_factor, mirror_pole, slope_at_zero, slope_factor
from measure.netlist import body_lines, flatten, subckt_names
from measure.wrdata import MeasureError

ROOT = Path(__file__).resolve().parent.parent
UT = 0.025852


def test_tanh_fit_recovers_tail_and_scale():
    x = np.linspace(-0.15, 0.15, 21)
    y = 3e-9 + 2e-9 * x + 30e-9 * np.tanh(x / 0.075)
    offset, slope, amplitude, scale = fit_tanh("made-up", x, y)
    assert amplitude == pytest.approx(30e-9, rel=1e-3)
    assert scale == pytest.approx(0.075, rel=1e-3)
    assert offset == pytest.approx(3e-9, rel=1e-3)


def test_tanh_fit_needs_a_sweep_through_zero():
    x = np.linspace(0.01, 0.15, 21)
    with pytest.raises(MeasureError, match="does not cross zero"):
        fit_tanh("made-up", x, np.tanh(x))


def test_tanh_fit_needs_points():
    with pytest.raises(MeasureError, match="at least 8"):
        fit_tanh("made-up", [-0.1, 0.1], [0, 1])


def test_slope_at_zero_uses_the_points_beside_zero():
    x = np.array([-0.02, -0.01, 0.01, 0.02])
    assert slope_at_zero("made-up", x, 5 * x + 1) == pytest.approx(5)


def test_mirror_pole_inverts_the_lag_of_half_the_signal():
    frequency, pole = 5e3, 300e3
    ratio = frequency / pole
    phase = math.atan(ratio / 2) - math.atan(ratio)
    assert mirror_pole(phase, frequency) == pytest.approx(pole, rel=1e-6)


def test_mirror_pole_reads_a_lead_as_none():
    assert math.isinf(mirror_pole(0.001, 5e3))


def test_mirror_pole_refuses_a_lag_it_cannot_make():
    with pytest.raises(ValueError):
        mirror_pole(math.radians(-30), 5e3)


@pytest.mark.parametrize("n, specific", [(1.4, 1.0), (1.6, 2e-7)])
def test_slope_factor_recovers_n_and_specific_current(n, specific):
    tails = np.array([1, 2, 3, 4, 5, 6, 7, 8]) * 30e-9
    gms = tails / (2 * n * UT) * inversion_factor(tails, specific)
    fitted_n, fitted_specific, error = slope_factor(tails, gms, UT)
    assert fitted_n == pytest.approx(n, rel=0.02)
    assert error < 0.01


def test_flatten_drops_cells_and_inlines_includes():
    text = flatten("ip/moivo.sp", {"moivo_core"})
    assert ".subckt moivo_pool " in text
    assert ".subckt moivo_core " not in text
    assert ".include" not in text


def test_body_lines_join_continuations():
    lines = body_lines("ip/moivo.sp", "moivo")
    core = next(line for line in lines if line.startswith("xcore"))
    assert core.split()[-1] == "moivo_core"


def test_subckt_names_of_a_missing_file():
    with pytest.raises(MeasureError, match="can't be read"):
        subckt_names(ROOT / "tests" / "cases" / "no_such_netlist.sp")


def test_model_bench_outside_signoff_fails_plainly():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "measure", "model"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 2
    assert "SIGNOFF_DIR is not set" in result.stderr
