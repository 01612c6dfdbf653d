import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import make_cases  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure import tables  # noqa: E402

RANGE_UNITS = {"a": 1e3, "b": 10e3}
RANGE_STARTS = {"a": 10.0, "b": 100.0}


def run(*arguments):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, "-m", "measure", *map(str, arguments)], cwd=ROOT,
                          env=env, capture_output=True, text=True)


def read_csv(path):
    with open(path, newline="") as stream:
        return list(csv.reader(stream))


def lines_of(path):
    return path.read_text().splitlines()


def truncate(path):
    lines = lines_of(path)
    lines[-1] = " ".join(lines[-1].split()[:-1])
    path.write_text("\n".join(lines) + "\n")


def garble(path):
    lines = lines_of(path)
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


# the sweep bench: f0 of (F + 1) units, Q of 4/(Q code + 1)

def sweep_bench(tmp_path, corners=("tt",)):
    bench = tmp_path / "sweep"
    for corner in corners:
        for fcode in tables.CODES:
            folder = tables.run_folder(bench, corner, fcode=fcode)
            folder.mkdir(parents=True)
            for band, unit in RANGE_UNITS.items():
                frequency = make_cases.log_grid(RANGE_STARTS[band], RANGE_STARTS[band] * 1e4, 50)
                for qcode in tables.CODES:
                    f0, q = unit * (fcode + 1), 4 / (qcode + 1)
                    path = folder / f"sweep_{band}_q{qcode}.dat"
                    make_cases.write_sweep(path, frequency, make_cases.biquad(frequency, f0, q))
                    make_cases.write_near(path, frequency, lambda grid, f0=f0, q=q:
                                          make_cases.biquad(grid, f0, q))
    return bench


def test_run_folder_follows_the_at_parameters(tmp_path):
    assert tables.run_folder(tmp_path, "tt", fcode=3).name == "tt_fcode_3.0"
    assert tables.run_folder(tmp_path, "tt", fcode=0, qcode=7).name == "tt_fcode_0.0_qcode_7.0"
    assert tables.run_folder(tmp_path, "tt", range=1, fcode=7).name == "tt_fcode_7.0_range_1.0"


def test_sweeps_record_every_point(tmp_path):
    bench = sweep_bench(tmp_path)
    result = run("sweeps", bench, "--corners", "tt", "--csv", tmp_path / "sweeps.csv")
    assert result.returncode == 0, result.stderr
    rows = read_csv(tmp_path / "sweeps.csv")
    assert tuple(rows[0]) == tables.SWEEP_HEADER
    assert len(rows) == 1 + 2 * 8 * 8
    for corner, range_pin, fcode, qcode, f0, q, shape, phase in rows[1:]:
        unit = RANGE_UNITS[tables.BANDS[int(range_pin)]]
        assert float(f0) == pytest.approx(unit * (int(fcode) + 1), rel=1e-3)
        assert float(q) == pytest.approx(4 / (int(qcode) + 1), rel=1e-3)
        assert float(shape) < 0.05 and float(phase) < 0.1
    assert "tt 1 64/64 10000 80000" in result.stdout


@pytest.mark.parametrize("fault, message", [
    (Path.unlink, "file not found"),
    (truncate, "(truncated?)"),
    (garble, "is not a number"),
])
def test_sweeps_leave_a_bad_point_empty_and_fail(tmp_path, fault, message):
    bench = sweep_bench(tmp_path)
    fault(tables.run_folder(bench, "tt", fcode=5) / "sweep_b_q2.dat")
    result = run("sweeps", bench, "--corners", "tt", "--csv", tmp_path / "sweeps.csv")
    assert result.returncode == 2
    rows = read_csv(tmp_path / "sweeps.csv")
    assert len(rows) == 1 + 128
    empty = [row for row in rows[1:] if row[4] == ""]
    assert empty == [["tt", "1", "5", "2", "", "", "", ""]]
    failures = result.stderr.strip().splitlines()
    assert len(failures) == 1
    assert "tt range 1 F 5 Q 2" in failures[0] and message in failures[0]
    assert "128 rows, 1 failed" in result.stdout


def test_sweeps_missing_corner_is_every_point_failed(tmp_path):
    bench = sweep_bench(tmp_path)
    table = tables.sweeps(bench, ["tt", "fast_hot"])
    assert len(table.rows) == 256
    assert len(table.failures) == 128
    assert all(row[4] is None for row in table.rows if row[0] == "fast_hot")


def test_sweeps_without_bench_folder(tmp_path):
    result = run("sweeps", tmp_path / "none", "--corners", "tt", "--csv", tmp_path / "x.csv")
    assert (result.returncode, result.stdout) == (2, "")
    assert "no such bench folder" in result.stderr
    assert not (tmp_path / "x.csv").exists()


# noise

def noise_bench(tmp_path, fcode=4):
    bench = tmp_path / "noise_density"
    folder = tables.run_folder(bench, "tt", fcode=fcode)
    folder.mkdir(parents=True)
    frequency = make_cases.log_grid(10.0, 1e6, 50)
    for band in RANGE_UNITS:
        for level, output in enumerate(tables.NOISE_OUTPUTS, 1):
            make_cases.write_noise(folder / f"noise_{band}_{output}.dat", output, frequency,
                                   level * 1e-6 / np.sqrt(frequency / 10))
    make_cases.write_figures(folder, {"lp_noise_a_uv": 105.9, "lp_noise_b_uv": 118.4})
    return bench, folder, frequency


def test_noise_density_rows(tmp_path):
    bench, _, frequency = noise_bench(tmp_path)
    result = run("noise_density", bench, "--corners", "tt", "--fcode", 4,
                 "--csv", tmp_path / "noise.csv")
    assert result.returncode == 0, result.stderr
    rows = read_csv(tmp_path / "noise.csv")
    assert tuple(rows[0]) == tables.NOISE_HEADER
    assert len(rows) == 1 + 2 * len(frequency)
    assert rows[1] == ["tt", "0", "10", "1e-06", "2e-06", "3e-06"]
    assert rows[-1][:3] == ["tt", "1", "1e+06"]


@pytest.mark.parametrize("fault, message", [
    (Path.unlink, "file not found"),
    (truncate, "(truncated?)"),
    (garble, "is not a number"),
])
def test_noise_density_bad_output_is_an_empty_column(tmp_path, fault, message):
    bench, folder, frequency = noise_bench(tmp_path)
    fault(folder / "noise_b_bp.dat")
    table = tables.noise_density(bench, ["tt"], 4)
    assert len(table.rows) == 2 * len(frequency)
    assert all(row[4] is None for row in table.rows if row[1] == 1)
    assert all(row[4] is not None for row in table.rows if row[1] == 0)
    assert len(table.failures) == 1 and message in table.failures[0]


def test_noise_density_checks_grid_and_sign(tmp_path):
    bench, folder, frequency = noise_bench(tmp_path)
    make_cases.write_noise(folder / "noise_a_hp.dat", "hp", frequency * 1.1, 1e-6 + 0 * frequency)
    density = np.full(len(frequency), 1e-6)
    density[7] = -1e-9
    make_cases.write_noise(folder / "noise_b_lp.dat", "lp", frequency, density)
    table = tables.noise_density(bench, ["tt"], 4)
    assert any("hp was swept on another frequency grid" in line for line in table.failures)
    assert any("negative noise density" in line for line in table.failures)


def test_noise_density_run_missing(tmp_path):
    bench, _, _ = noise_bench(tmp_path)
    result = run("noise_density", bench, "--corners", "tt,slow_cold", "--fcode", 4,
                 "--csv", tmp_path / "noise.csv")
    assert result.returncode == 2
    rows = read_csv(tmp_path / "noise.csv")
    assert ["slow_cold", "0", "", "", "", ""] in rows
    assert len(result.stderr.strip().splitlines()) == 6
    assert all("failed: slow_cold range" in line for line in result.stderr.strip().splitlines())


def test_noise_top(tmp_path):
    bench, folder, _ = noise_bench(tmp_path, fcode=7)
    result = run("noise_top", bench, "--corners", "tt", "--fcode", 7,
                 "--csv", tmp_path / "noise_top.csv")
    assert result.returncode == 0, result.stderr
    assert read_csv(tmp_path / "noise_top.csv") == [list(tables.NOISE_TOP_HEADER),
                                                     ["tt", "0", "7", "105.9"],
                                                     ["tt", "1", "7", "118.4"]]

    make_cases.write_figures(folder, {"lp_noise_a_uv": "1.0x5", "lp_noise_b_uv": "nan"})
    result = run("noise_top", bench, "--corners", "tt", "--fcode", 7,
                 "--csv", tmp_path / "noise_top.csv")
    assert result.returncode == 2
    assert read_csv(tmp_path / "noise_top.csv")[1:] == [["tt", "0", "7", ""], ["tt", "1", "7", ""]]
    assert "no figure lp_noise_a_uv" in result.stderr and "lp_noise_b_uv is nan" in result.stderr


# group delay of an exact allpass: 2/(Q w0) at DC and 4Q/w0 at f0

@pytest.mark.parametrize("f0, q", [(5e3, 2.0), (50e3, 0.5), (50e3, 4.0)])
def test_group_delay_of_an_allpass(tmp_path, f0, q):
    frequency = make_cases.log_grid(f0 / 1000, f0 * 100, 100)
    make_cases.write_allpass(tmp_path / "ap.dat", frequency, f0, q)
    points, delay = tables.group_delay(tmp_path / "ap.dat")
    omega = 2 * np.pi * f0
    assert delay[0] == pytest.approx(2 / (q * omega), rel=1e-3)
    assert np.interp(f0, points, delay) == pytest.approx(4 * q / omega, rel=1e-3)


def group_delay_bench(tmp_path):
    bench = tmp_path / "group_delay"
    (bench / "tt").mkdir(parents=True)
    for band, unit in RANGE_UNITS.items():
        frequency = make_cases.log_grid(RANGE_STARTS[band], RANGE_STARTS[band] * 1e4, 100)
        make_cases.write_allpass(bench / "tt" / f"group_delay_{band}.dat", frequency, 5 * unit,
                                 2.0)
    return bench


def test_group_delay_record(tmp_path):
    bench = group_delay_bench(tmp_path)
    result = run("group_delay", bench, "--corners", "tt", "--csv", tmp_path / "gd.csv")
    assert result.returncode == 0, result.stderr
    rows = read_csv(tmp_path / "gd.csv")
    assert tuple(rows[0]) == tables.GROUP_DELAY_HEADER
    assert len(rows) == 1 + 2 * 401
    peak = max(float(row[3]) for row in rows[1:] if row[1] == "0")
    assert peak == pytest.approx(8 / (2 * np.pi * 5e3), rel=0.02)


@pytest.mark.parametrize("fault, message", [
    (Path.unlink, "file not found"),
    (truncate, "(truncated?)"),
    (garble, "is not a number"),
])
def test_group_delay_bad_file(tmp_path, fault, message):
    bench = group_delay_bench(tmp_path)
    fault(bench / "tt" / "group_delay_a.dat")
    result = run("group_delay", bench, "--corners", "tt", "--csv", tmp_path / "gd.csv")
    assert result.returncode == 2
    rows = read_csv(tmp_path / "gd.csv")
    assert ["tt", "0", "", ""] in rows and len(rows) == 1 + 1 + 401
    assert "group_delay_a.dat" in result.stderr and message in result.stderr


def test_group_delay_too_coarse(tmp_path):
    make_cases.write_allpass(tmp_path / "ap.dat", make_cases.log_grid(10.0, 1e6, 10), 5e3, 8.0)
    with pytest.raises(MeasureError, match="sweep too coarse"):
        tables.group_delay(tmp_path / "ap.dat")


# supply current

def test_supply_codes(tmp_path):
    bench = tmp_path / "supply_codes"
    for fcode in tables.CODES:
        for qcode in (1, 7):
            make_cases.write_figures(tables.run_folder(bench, "tt", fcode=fcode, qcode=qcode),
                                     {"idd_b_ua": 5 + fcode / 4 + qcode / 10,
                                      "idd_a_ua": 5 + fcode / 40})
    (tables.run_folder(bench, "tt", fcode=6, qcode=7) / "run.log").write_text(
        "Error: timestep too small\n")
    result = run("supply_codes", bench, "--corners", "tt", "--qcodes", "1,7",
                 "--csv", tmp_path / "supply.csv")
    assert result.returncode == 2
    rows = read_csv(tmp_path / "supply.csv")
    assert tuple(rows[0]) == tables.SUPPLY_HEADER
    assert len(rows) == 1 + 2 * 2 * 8
    assert ["tt", "1", "7", "7", "7.45"] in rows
    assert ["tt", "0", "6", "7", ""] in rows and ["tt", "1", "6", "7", ""] in rows
    assert result.stderr.count("no figure") == 2


@pytest.mark.parametrize("arguments", [["--fcode", "8"], ["--fcode", "x"], []])
def test_bad_code_argument(tmp_path, arguments):
    result = run("noise_top", tmp_path, "--corners", "tt", "--csv", tmp_path / "x.csv", *arguments)
    assert result.returncode == 2
    assert "fcode" in result.stderr


# per-sample figures of make mismatch

def sample_bench(tmp_path, count):
    bench = tmp_path / "ac"
    make_cases.write_figures(bench / "tt", {"f0_a_hz": 5000, "q_a": 2}, log="post.log")
    for number in range(1, count + 1):
        make_cases.write_figures(bench / f"tt_sample_{number}",
                                 {"f0_a_hz": 4900 + number, "q_a": 1.9 + number / 100},
                                 log="post.log")
    return bench


def test_samples_csv_in_sample_order(tmp_path):
    bench = sample_bench(tmp_path, 12)
    result = run("samples", bench, "f0_a_hz", "q_a", "--csv", tmp_path / "m.csv")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "figure count mean sigma least greatest"
    rows = read_csv(tmp_path / "m.csv")
    assert rows[0] == ["sample", "f0_a_hz", "q_a"]
    assert [row[0] for row in rows[1:]] == [str(number) for number in range(1, 13)]
    assert rows[10] == ["10", "4910", "2"]


def test_samples_csv_keeps_a_failed_sample(tmp_path):
    bench = sample_bench(tmp_path, 3)
    (bench / "tt_sample_2" / "post.log").write_text("f0_a_hz = 4902\n")
    result = run("samples", bench, "f0_a_hz", "q_a", "--csv", tmp_path / "m.csv")
    assert (result.returncode, result.stdout) == (2, "")
    assert "tt_sample_2" in result.stderr and "no figure q_a" in result.stderr
    assert read_csv(tmp_path / "m.csv")[2] == ["2", "4902", ""]


def test_cell_format():
    assert tables.cell(None) == ""
    assert tables.cell(4832.7791) == "4832.78"
    assert tables.cell(3) == "3"
    assert math.isclose(float(tables.cell(1.23456789e-7)), 1.23457e-7)
