"""Record of the rated input against frequency and Q code, from runs of bench rated_sweep.

The found columns say how each rated input was had: 1 between the two inputs, 0 extended from
them, 2 at least the larger input and 3 at most the smaller (measure.thd.rated_input).
"""

from .tables import Table, check_bench_folder, run_folder
from .thd import measure_rated_sweep
from .wrdata import MeasureError

QCODES = (0, 1, 7)
RATIOS = (0.1, 0.2, 0.333, 0.5, 0.8, 1, 1.25, 2, 3)
HEADER = ("corner", "qcode", "ratio", "frequency_hz", "vin_small_vpp", "vin_large_vpp",
          "lp_thd_small_dbc", "lp_thd_large_dbc", "bp_thd_small_dbc", "bp_thd_large_dbc",
          "lp_rated_vpp", "bp_rated_vpp", "lp_swing_vpp", "bp_swing_vpp", "lp_found",
          "bp_found")


def rated_inputs(bench_folder, corners, qcodes=QCODES, ratios=RATIOS):
    """One row per corner, Q code and ratio of f0; a run that can't be measured leaves its
    values empty and a failure."""
    bench_folder = check_bench_folder(bench_folder)
    table = Table(HEADER)
    for corner in corners:
        for qcode in qcodes:
            for ratio in ratios:
                folder = run_folder(bench_folder, corner, qcode=qcode, ratio=ratio)
                where = f"{corner}, Q code {qcode}, {ratio} f0"
                try:
                    figures = measure_rated_sweep(folder)
                except MeasureError as error:
                    table.fail(where, str(error))
                    table.add(corner, qcode, ratio, *[None] * (len(HEADER) - 3))
                    continue
                table.add(corner, qcode, ratio, figures["frequency_hz"], figures["vin1_vpp"],
                          figures["vin2_vpp"], figures["lp_thd1_dbc"], figures["lp_thd2_dbc"],
                          figures["bp_thd1_dbc"], figures["bp_thd2_dbc"],
                          figures["lp_rated_vpp"], figures["bp_rated_vpp"],
                          figures["lp_swing_vpp"], figures["bp_swing_vpp"],
                          figures["lp_rated_how"], figures["bp_rated_how"])
    return table


def summary(table):
    lines = ["corner qcode ratio lp_rated_mvpp bp_rated_mvpp"]
    for row in table.rows:
        values = dict(zip(HEADER, row))
        rated = [f"{1e3 * values[key]:.1f}" if values[key] is not None else "-"
                 for key in ("lp_rated_vpp", "bp_rated_vpp")]
        lines.append(f"{values['corner']} {values['qcode']} {values['ratio']} {' '.join(rated)}")
    return lines
