"""Measurements of the Moivo benches: f0, Q, shape, phase, code figures and THD."""

from .benches import measure_ac, measure_codes
from .biquad import (AC_COLUMNS, OUTPUTS, find_f0, find_q, ideal, measure_bench_sweep,
                     measure_sweep, near_path, phase_error, read_sweep, shape_errors)
from .thd import THD_COLUMNS, measure_thd
from .wrdata import MeasureError, read_wrdata

__all__ = [
    "AC_COLUMNS", "OUTPUTS", "THD_COLUMNS", "MeasureError", "find_f0", "find_q", "ideal",
    "measure_ac", "measure_bench_sweep", "measure_codes", "measure_sweep", "measure_thd",
    "near_path", "phase_error", "read_sweep", "read_wrdata", "shape_errors",
]
