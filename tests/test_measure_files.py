import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import make_cases  # noqa: E402
from measure import AC_COLUMNS, MeasureError, measure_sweep, read_wrdata  # noqa: E402

GRID = make_cases.log_grid(10.0, 1e6, 100)


def run(*arguments, environment=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update(environment or {})
    return subprocess.run([sys.executable, "-m", "measure", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def write_ac(folder):
    for name, f0 in (("a", 5e3), ("b", 50e3)):
        make_cases.write_sweep(folder / f"ac_{name}.dat", GRID, make_cases.biquad(GRID, f0, 2.0))
        make_cases.write_near(folder / f"ac_{name}.dat", GRID,
                              lambda grid, f0=f0: make_cases.biquad(grid, f0, 2.0))


def lines_of(path):
    return path.read_text().splitlines()


# faults, each applied to ac_a.dat

def missing(path):
    path.unlink()


def empty(path):
    path.write_text("")


def header_only(path):
    path.write_text(lines_of(path)[0] + "\n")


def truncated(path):
    lines = lines_of(path)
    lines[-1] = " ".join(lines[-1].split()[:9])
    path.write_text("\n".join(lines) + "\n")


def garbled(path):
    lines = lines_of(path)
    lines[200] = lines[200].replace("e-0", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")


def not_a_number(path):
    lines = lines_of(path)
    fields = lines[300].split()
    fields[3] = "nan"
    lines[300] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def wrong_columns(path):
    lines = lines_of(path)
    lines[0] = lines[0].replace("ap_im", "ap_imag")
    path.write_text("\n".join(lines) + "\n")


def no_header(path):
    path.write_text("\n".join(lines_of(path)[1:]) + "\n")


def repeated_frequency(path):
    lines = lines_of(path)
    lines.insert(100, lines[100])
    path.write_text("\n".join(lines) + "\n")


def rows_deleted(path):
    lines = lines_of(path)
    del lines[50:151]
    path.write_text("\n".join(lines) + "\n")


def row_added(path):
    lines = lines_of(path)
    low, high = (float(lines[k].split()[0]) for k in (120, 121))
    fields = lines[120].split()
    fields[0] = f"{(low * high) ** 0.5 * 1.01:.9e}"
    lines.insert(121, " ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def last_row_deleted_after_gap(path):
    lines = lines_of(path)
    del lines[-3]
    path.write_text("\n".join(lines) + "\n")


def no_f0(path):
    frequency = make_cases.log_grid(10.0, 3e3, 100)
    make_cases.write_sweep(path, frequency, make_cases.biquad(frequency, 5e3, 2.0))


FAULTS = {
    missing: "file not found",
    empty: "file is empty",
    header_only: "0 data rows",
    truncated: "has 9 values, expected 11",
    garbled: "is not a number",
    not_a_number: "is nan",
    wrong_columns: "columns are",
    no_header: "no column names",
    repeated_frequency: "repeats",
    rows_deleted: "frequency grid breaks",
    row_added: "frequency grid breaks",
    last_row_deleted_after_gap: "frequency grid breaks",
    no_f0: "f0 not found",
}


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault.__name__)
def test_fault_raises(tmp_path, fault):
    write_ac(tmp_path)
    fault(tmp_path / "ac_a.dat")
    with pytest.raises(MeasureError, match=FAULTS[fault]) as error:
        measure_sweep(tmp_path / "ac_a.dat")
    assert error.value.path == tmp_path / "ac_a.dat"


def one_line_error(tmp_path, fault, name):
    """The message of measure ac on the files of write_ac with fault applied to one of them,
    once it has exited 2 with one line and no figures."""
    write_ac(tmp_path)
    fault(tmp_path / name)
    result = run("ac", "--dir", str(tmp_path))
    assert (result.returncode, result.stdout) == (2, "")
    message = result.stderr.strip()
    assert "\n" not in message
    return message


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault.__name__)
def test_fault_exits_2_with_one_line_and_no_figures(tmp_path, fault):
    message = one_line_error(tmp_path, fault, "ac_a.dat")
    assert "ac_a.dat" in message and FAULTS[fault] in message


def test_fault_in_the_second_file_prints_nothing(tmp_path):
    write_ac(tmp_path)
    garbled(tmp_path / "ac_b.dat")
    result = run("ac", "--dir", str(tmp_path))
    assert (result.returncode, result.stdout) == (2, "")
    assert "ac_b.dat" in result.stderr


# faults of the dense sweep near f0, each applied to ac_a_near.dat

def near_coarse(path):
    frequency = make_cases.log_grid(5e3 / 1.2, 5e3 * 1.2, 100)
    make_cases.write_sweep(path, frequency, make_cases.biquad(frequency, 5e3, 2.0))


def near_outside(path):
    frequency = make_cases.log_grid(5e5, 2e6, 500)
    make_cases.write_sweep(path, frequency, make_cases.biquad(frequency, 5e3, 2.0))


NEAR_FAULTS = {
    missing: "file not found",
    empty: "file is empty",
    truncated: "has 9 values, expected 11",
    wrong_columns: "columns are",
    near_coarse: "points a decade",
    near_outside: "lies outside the main sweep",
}


@pytest.mark.parametrize("fault", NEAR_FAULTS, ids=lambda fault: fault.__name__)
def test_near_fault_exits_2_with_one_line_and_no_figures(tmp_path, fault):
    message = one_line_error(tmp_path, fault, "ac_a_near.dat")
    assert "ac_a" in message and NEAR_FAULTS[fault] in message


def test_missing_code_file(tmp_path):
    result = run("codes", "--dir", str(tmp_path))
    assert (result.returncode, result.stdout) == (2, "")
    assert "codes_a_f0.dat: file not found" in result.stderr


def test_garbled_thd_record(tmp_path):
    time = make_cases.uneven_times(10 / 1250, 1 / (200 * 1250), seed=3)
    make_cases.write_transient(tmp_path / "thd.dat", time,
                               make_cases.harmonic_signal(time, 1250, (0.05,), (0.0,)))
    garbled(tmp_path / "thd.dat")
    result = run("thd", "--freq", "1250", "--dir", str(tmp_path))
    assert (result.returncode, result.stdout) == (2, "")
    assert "thd.dat" in result.stderr and "is not a number" in result.stderr


def test_wrong_thd_columns(tmp_path):
    make_cases.write_wrdata(tmp_path / "thd.dat", ["time", "v(lp)"], [[0.0, 1.0], [0.0, 1.0]])
    result = run("thd", "--freq", "1250", "--dir", str(tmp_path))
    assert result.returncode == 2
    assert "columns are time v(lp), expected time lp" in result.stderr


def test_no_run_folder(tmp_path):
    result = run("ac")
    assert (result.returncode, result.stdout) == (2, "")
    assert "SIGNOFF_DIR" in result.stderr


# good data

def test_ac_from_signoff_dir(tmp_path):
    write_ac(tmp_path)
    result = run("ac", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert len(figures) == 20
    assert float(figures["f0_a_hz"]) == pytest.approx(5000.0, rel=1e-4)
    assert float(figures["f0_b_hz"]) == pytest.approx(50000.0, rel=1e-4)


def test_dir_overrides_signoff_dir(tmp_path):
    write_ac(tmp_path)
    result = run("ac", "--dir", str(tmp_path), environment={"SIGNOFF_DIR": "/nonexistent"})
    assert result.returncode == 0, result.stderr


def test_thd_names(tmp_path):
    time = make_cases.uneven_times(10 / 1250, 1 / (500 * 1250), seed=4)
    make_cases.write_transient(tmp_path / "thd.dat", time,
                               make_cases.harmonic_signal(time, 1250, (0.05, 0.5e-3), (0, 0)))
    result = run("thd", "--freq", "1250", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["lp_thd_dbc", "lp_fund_mv"]
    assert float(figures["lp_thd_dbc"]) == pytest.approx(-40.0, abs=0.05)
    assert float(figures["lp_fund_mv"]) == pytest.approx(50.0, rel=1e-3)

    result = run("thd", "--freq", "1250", "--dir", str(tmp_path), "--name", "thd_a_dbc")
    assert result.stdout.splitlines()[0].startswith("thd_a_dbc = ")


def test_reader_accepts_any_column_order(tmp_path):
    path = tmp_path / "swapped.dat"
    make_cases.write_wrdata(path, ["lp", "time"], [[3.0, 4.0, 5.0], [2.0, 0.0, 1.0]])
    data = read_wrdata(path, ("time", "lp"))
    assert list(data["time"]) == [0.0, 1.0, 2.0]
    assert list(data["lp"]) == [4.0, 5.0, 3.0]


def test_ac_columns_are_the_bench_names():
    assert AC_COLUMNS == ("frequency", "lp_re", "lp_im", "bp_re", "bp_im", "hp_re", "hp_im",
                          "bs_re", "bs_im", "ap_re", "ap_im")
