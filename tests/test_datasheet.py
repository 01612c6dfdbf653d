import importlib.util
import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RECORDS = CASES / "records"
BAD = CASES / "bad"
sys.path[:0] = [str(ROOT), str(CASES)]

import make_cases  # noqa: E402
from measure import MeasureError  # noqa: E402

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
sys.modules["datasheet"] = datasheet
spec.loader.exec_module(datasheet)


def copy_with(tmp_path, source, change):
    path = tmp_path / source.name
    path.write_text(change(source.read_text()))
    return path


# values.csv

def test_values_read():
    values = datasheet.read_values(CASES / "run" / "values_moivo.csv")
    assert len(values) == 23
    bounds = [value for value in values if value.row == "f0_mid_a_mismatch"]
    assert [value.where for value in bounds] == ["tt, 3sigma of 20 samples"] * 2
    assert bounds[1].value == 5350.0


@pytest.mark.parametrize("name, fault", [
    ("values_truncated.csv", "no line end"),
    ("values_garbled.csv", "line 6: value '44k0' is not a number"),
])
def test_values_broken(name, fault):
    with pytest.raises(MeasureError, match=fault):
        datasheet.read_values(BAD / name)


def test_values_missing(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("change, fault", [
    (lambda text: "", "file is empty"),
    (lambda text: text.splitlines()[0] + "\n", "no data rows"),
    (lambda text: text.replace("row,where,value,unit,netlist", "row,where,value,unit"),
     "columns are row,where,value,unit"),
    (lambda text: text.replace("q_nom_a,tt,2.0,,schematic", "q_nom_a,tt,2.0,schematic"),
     "line 10 has 4 fields"),
    (lambda text: text.replace("q_nom_a,tt,2.0", "q_nom_a,tt,nan"), "value is nan"),
    (lambda text: text.replace("q_nom_a,tt,2.0", "q nom a,tt,2.0"), "is not a row name"),
    (lambda text: text.replace('"tt, 3sigma of 20 samples",5350.0',
                               '"tt, 3sigma of 20 samples,5350.0'), "line"),
])
def test_values_faults(tmp_path, change, fault):
    path = copy_with(tmp_path, CASES / "run" / "values_moivo.csv", change)
    with pytest.raises(MeasureError, match=fault):
        datasheet.read_values(path)


# records

@pytest.mark.parametrize("name", list(datasheet.RECORDS))
def test_record_read(name):
    record = datasheet.read_record(name, RECORDS / f"{name}.csv")
    assert record.rows
    assert set(record.rows[0]) == set(datasheet.RECORDS[name][0])


@pytest.mark.parametrize("name", list(datasheet.RECORDS))
def test_record_missing(tmp_path, name):
    with pytest.raises(MeasureError, match="file not found"):
        datasheet.read_record(name, tmp_path / f"{name}.csv")


@pytest.mark.parametrize("name", list(datasheet.RECORDS))
def test_record_truncated(tmp_path, name):
    path = copy_with(tmp_path, RECORDS / f"{name}.csv", lambda text: text[:-7])
    with pytest.raises(MeasureError, match="truncated"):
        datasheet.read_record(name, path)


@pytest.mark.parametrize("name", list(datasheet.RECORDS))
def test_record_cut_at_a_field(tmp_path, name):
    def cut(text):
        lines = text.splitlines()
        return "\n".join(lines[:-1] + [lines[-1].rsplit(",", 1)[0]]) + "\n"

    path = copy_with(tmp_path, RECORDS / f"{name}.csv", cut)
    with pytest.raises(MeasureError, match="fields, expected"):
        datasheet.read_record(name, path)


@pytest.mark.parametrize("name", list(datasheet.RECORDS))
def test_record_garbled(tmp_path, name):
    def garble(text):
        lines = text.splitlines()
        fields = lines[3].split(",")
        fields[-1] = "#?" + fields[-1]
        lines[3] = ",".join(fields)
        return "\n".join(lines) + "\n"

    path = copy_with(tmp_path, RECORDS / f"{name}.csv", garble)
    with pytest.raises(MeasureError, match="line 4: .* is not a number"):
        datasheet.read_record(name, path)


@pytest.mark.parametrize("name", list(datasheet.RECORDS))
def test_record_wrong_header(tmp_path, name):
    path = copy_with(tmp_path, RECORDS / f"{name}.csv",
                     lambda text: text.replace(",", ";", 1))
    with pytest.raises(MeasureError, match="columns are"):
        datasheet.read_record(name, path)


@pytest.mark.parametrize("name, fault", [
    ("noise_truncated.csv", "no line end"),
    ("sweeps_garbled.csv", "line 5: f0_hz '39x0.0' is not a number"),
])
def test_record_broken_cases(name, fault):
    record = name.split("_")[0]
    with pytest.raises(MeasureError, match=fault):
        datasheet.read_record(record, BAD / name)


@pytest.mark.parametrize("name, old, new, fault", [
    ("sweeps", "tt,0,1,1,", "tt,2,1,1,", "range 2 is outside 0 to 1"),
    ("sweeps", "tt,0,1,1,", "tt,0,9,1,", "fcode 9 is outside 0 to 7"),
    ("sweeps", "tt,0,1,1,", "tt,0,0,1,", "repeats line 2"),
    ("thd_amplitude", "transistors,tt,0,7,2000,0.1,", "transistor,tt,0,7,2000,0.1,",
     "source 'transistor' is not model or transistors"),
    ("noise", "tt,0,31.62,", "tt,0,-31.62,", "frequency_hz -31.62 is not positive"),
    ("mismatch", "\n2,", "\n2.5,", "sample '2.5' is not an integer"),
    ("noise_top", "tt,0,4,104.0", "t t,0,4,104.0", "corner 't t' is not a corner name"),
])
def test_record_values_out_of_place(tmp_path, name, old, new, fault):
    path = copy_with(tmp_path, RECORDS / f"{name}.csv", lambda text: text.replace(old, new, 1))
    with pytest.raises(MeasureError, match=fault):
        datasheet.read_record(name, path)


def test_record_failed_point_is_kept_apart(tmp_path):
    path = copy_with(tmp_path, RECORDS / "sweeps.csv",
                     lambda text: text.replace("tt,0,1,1,1930.0,1.964,0.24,0.1", "tt,0,1,1,,,,", 1))
    record = datasheet.read_record("sweeps", path)
    assert record.failed == [{"corner": "tt", "range": 0, "fcode": 1, "qcode": 1}]
    assert all(entry["fcode"] != 1 or entry["qcode"] != 1 or entry["corner"] != "tt"
               or entry["range"] != 0 for entry in record.rows)
    assert len(record.rows) == len(datasheet.read_record("sweeps", RECORDS / "sweeps.csv").rows) - 1


def test_record_partly_empty_row_is_an_error(tmp_path):
    path = copy_with(tmp_path, RECORDS / "sweeps.csv",
                     lambda text: text.replace("tt,0,1,1,1930.0,1.964,0.24,0.1",
                                               "tt,0,1,1,1930.0,,0.24,0.1", 1))
    with pytest.raises(MeasureError, match="line 3: q is empty beside measured values"):
        datasheet.read_record("sweeps", path)


def test_generator_lists_a_failed_sweep_point(tmp_path):
    pytest.importorskip("matplotlib")
    records = tmp_path / "records"
    shutil.copytree(RECORDS, records)
    path = records / "sweeps.csv"
    path.write_text(path.read_text().replace("tt,0,1,1,1930.0,1.964,0.24,0.1", "tt,0,1,1,,,,", 1))
    code, out = generate(tmp_path, "--records", str(records), "--revision", "made-up")
    assert code == 0
    flat = " ".join((out / "datasheet.rst").read_text().split())
    assert "The record could not measure 1 point, left out above: tt, range A, F = 1, Q code 1." in flat


def test_records_missing_are_listed(tmp_path):
    shutil.copy(RECORDS / "noise.csv", tmp_path / "noise.csv")
    present, missing = datasheet.read_records(tmp_path)
    assert list(present) == ["noise"]
    assert "noise" not in missing and "thd_amplitude" in missing


def test_records_broken_one_stops_the_rest(tmp_path):
    shutil.copy(BAD / "sweeps_garbled.csv", tmp_path / "sweeps.csv")
    with pytest.raises(MeasureError, match="sweeps.csv"):
        datasheet.read_records(tmp_path)


# figures from the records

def test_thd_amplitude_crossing():
    record = datasheet.read_record("thd_amplitude", RECORDS / "thd_amplitude.csv")
    entries = record.where(source="transistors", corner="tt", range=0, fcode=7)
    amplitude, reached = datasheet.thd_amplitude_at(entries)
    assert reached
    assert 0.2 < amplitude < 0.3


def test_thd_amplitude_never_reached():
    entries = [{"amplitude_vpp": amplitude, "thd_dbc": -60 + 10 * index}
               for index, amplitude in enumerate((0.05, 0.1, 0.2))]
    assert datasheet.thd_amplitude_at(entries) == (0.2, False)


def test_mismatch_record_sigma():
    record = datasheet.read_record("mismatch", RECORDS / "mismatch.csv")
    low, high, count = datasheet.sigma_bounds([entry["q_a"] for entry in record.rows])
    assert count == 12
    assert low < 1.966 < high


# the whole generator on a made-up run

def make_run(folder):
    for config in datasheet.CONFIGS:
        spec = folder / config / "spec"
        spec.mkdir(parents=True)
        shutil.copy(CASES / "run" / f"values_{config}.csv", spec / "values.csv")
        (folder / config / "report.json").write_text(json.dumps(
            {"checks": {"spec": {"items": [{"name": "integrator_phase", "status": "fail",
                                             "text": ""}]}},
             "inputs": {}, "verdict": "OPEN"}))
    make_cases.write_examples(folder / "moivo" / "spec" / "ac" / "tt")
    make_cases.write_examples(folder / "moivo" / "spec" / "codes" / "tt")
    (folder / "moivo" / "spec" / "ac" / "tt" / "cells.spice").write_text(
        "* The cells of bench ac\n* moivo_core, extracted by Magic\n* moivo_dac\n")
    return folder


def generate(tmp_path, *options):
    run = make_run(tmp_path / "run")
    out = tmp_path / "out"
    code = datasheet.main([str(run), "--out", str(out), "--layout", str(tmp_path / "none"),
                           *options])
    return code, out


def test_generator_with_every_record(tmp_path, capsys):
    pytest.importorskip("matplotlib")
    code, out = generate(tmp_path, "--records", str(RECORDS), "--revision", "made-up")
    assert code == 0
    text = (out / "datasheet.rst").read_text()
    assert text.startswith(".. Written by doc/datasheet.py")
    assert "signoff run signoff/moivo.toml at revision made-up" in text
    assert "record was not run" not in text
    for name in ("responses", "f0_codes", "q_codes", "noise", "group_delay", "thd", "supply",
                 "rated"):
        path = out / f"datasheet_{name}.png"
        assert path.exists() and path.stat().st_size < 60_000
    readme = (out / "README.md").read_text()
    assert datasheet.README_START in readme and datasheet.README_END in readme
    assert "| LP f0, range A / B, F = 4 (Hz) |" in readme
    flat = " ".join(readme.split())
    assert "That run ends with SIGNOFF OPEN for moivo and SIGNOFF OPEN for moivo_core." in flat
    assert "`integrator_phase`" in flat
    assert "records not run" not in capsys.readouterr().out


def test_generator_names_missing_records(tmp_path, capsys):
    pytest.importorskip("matplotlib")
    code, out = generate(tmp_path, "--records", str(tmp_path / "empty"))
    assert code == 0
    printed = capsys.readouterr().out
    assert "records not run: sweeps.csv, noise.csv" in printed
    text = (out / "datasheet.rst").read_text()
    assert "The THD against amplitude record was not run" in text
    assert "It is not computed in either range" in text
    assert not (out / "datasheet_noise.png").exists()


def test_generator_every_record_required(tmp_path, capsys):
    code, _ = generate(tmp_path, "--records", str(tmp_path / "empty"), "--all-records")
    assert code == datasheet.EXIT_BAD_DATA
    assert "every record is required" in capsys.readouterr().err


def test_generator_stops_on_a_broken_record(tmp_path, capsys):
    records = tmp_path / "records"
    records.mkdir()
    shutil.copy(BAD / "noise_truncated.csv", records / "noise.csv")
    code, out = generate(tmp_path, "--records", str(records))
    assert code == datasheet.EXIT_BAD_DATA
    assert "noise.csv: last line has no line end" in capsys.readouterr().err
    assert not (out / "datasheet.rst").exists()


@pytest.mark.parametrize("case, fault", [
    ("values_truncated.csv", "no line end"),
    ("values_garbled.csv", "'44k0' is not a number"),
    (None, "file not found"),
])
def test_generator_stops_on_broken_values(tmp_path, capsys, case, fault):
    run = make_run(tmp_path / "run")
    values = run / "moivo" / "spec" / "values.csv"
    if case:
        shutil.copy(BAD / case, values)
    else:
        values.unlink()
    code = datasheet.main([str(run), "--out", str(tmp_path / "out"),
                           "--records", str(RECORDS)])
    assert code == datasheet.EXIT_BAD_DATA
    error = capsys.readouterr().err
    assert "values.csv" in error and fault in error


def test_generator_statuses(tmp_path):
    run = make_run(tmp_path / "run")
    context = datasheet.collect(datasheet.parse([str(run), "--records", str(RECORDS),
                                                 "--layout", str(tmp_path / "none")]), [])
    rows = context.rows["moivo"]
    assert rows["f0_mid_a"].status == "met"
    assert rows["integrator_phase"].status == "missed, open"
    assert rows["model_f0"].status == "not run"
    assert rows["model_f0"].source == "model"
    assert rows["f0_mid_a"].source == "extracted core"
    assert rows["supply_every_corner"].source is None
    folded = context.folded["moivo"]
    assert "f0_mid_a_mismatch" not in folded
    assert datasheet.mismatch_text(folded["f0_mid_a"]) == "4450 to 5350 (20 samples)"
    assert "mismatch record" in datasheet.mismatch_text(folded["q_nom_a"])


def test_generator_with_a_model_run(tmp_path):
    pytest.importorskip("matplotlib")
    run = make_run(tmp_path / "run")
    values = run / "moivo" / "spec" / "values.csv"
    values.write_text(values.read_text() + "model_f0,tt,1.8,%,schematic\n"
                                           "model_f0,slow_cold,2.6,%,schematic\n"
                                           "model_f0,fast_hot,2.2,%,schematic\n")
    for corner in ("tt", "slow_cold", "fast_hot"):
        folder = run / "moivo" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("f0_model_a_hz = 4950\nf0_transistors_a_hz = 4900\n"
                                            "f0_err_pct = 1.8\n")
    out = tmp_path / "out"
    assert datasheet.main([str(run), "--out", str(out), "--records", str(RECORDS),
                           "--layout", str(tmp_path / "none")]) == 0
    text = (out / "datasheet.rst").read_text()
    assert "The Verilog-A model was not run" not in text
    assert "LP f0 range A, model (Hz)" in text and "4950" in text and "4900" in text
    row = text[text.index("   * - ``model_f0``"):].split("   * - ")[1]
    assert "- model" in row and "- met" in row


# rated input, host interface and open items on a made-up run

HOST_FIGURES = {
    "rated_a": {"rated_source_mvpp": 10, "rated_vin_mvpp": 9.6, "bp_rated_thd_dbc": -57.1,
                "bp_rated_mv": 9.7, "lp_rated_thd_dbc": -56.9, "lp_rated_mv": 9.6,
                "hp_rated_thd_dbc": -59.8, "hp_rated_mv": 9.6, "ap_rated_thd_dbc": -45.5,
                "ap_rated_mv": 4.8, "bs_notch_db": 34.0},
    "host_dc": {"vin_dc_low_mv": 137.5, "vin_dc_high_mv": 192.5, "ibias_pin_high_v": 0.716,
                "code_threshold_min_pct": 48.2, "code_threshold_max_pct": 48.3,
                "code_cin_max_ff": 24.0, "dc_offset_a_mv": 3.94, "dc_offset_b_mv": 4.63},
    "host_ac": {"rvref_kohm": 100, "rload_int_mohm": 1000, "rload_pool_mohm": 10,
                "vin_dc_mv": 30, "psrr_lp_f0_a_db": 30.8, "psrr_lp_f0_b_db": 28.6,
                "ibias_sensitivity": 0.869},
}


def add_rated_row(run):
    values = run / "moivo" / "spec" / "values.csv"
    values.write_text(values.read_text() + "rated_bp_thd,tt,-57.1,dBc,schematic\n")


def test_generator_host_interface_and_open_items(tmp_path):
    run = make_run(tmp_path / "run")
    add_rated_row(run)
    for bench, figures in HOST_FIGURES.items():
        make_cases.write_figures(run / "moivo" / "spec" / bench / "tt", figures)
    out = tmp_path / "out"
    assert datasheet.main([str(run), "--out", str(out), "--layout", str(tmp_path / "none"),
                           "--records", str(tmp_path / "empty")]) == 0
    text = (out / "datasheet.rst").read_text()
    flat = " ".join(text.split())

    # input range: the bench's source amplitude, the pin's, and every output's THD
    assert "The rated input at f0 is 10.0 mVpp at Q code 1" in flat
    assert "leaves 9.60 to 9.60 mVpp at the VIN pin" in flat
    assert "AP THD (dBc)" in text and "-45.5" in text
    assert "The rated-input record was not run" in flat

    # host interface, with the conditions printed by the bench
    assert "VREF through 100 kOhm" in text
    assert "loads 1000 MOhm on LP, BP and 10.0 MOhm on HP, BS, AP" in flat
    assert "30.8 / 28.6" in text
    assert "0.869" in text
    assert "Resistive load at least 10.0 MOhm to VREF" in flat

    # every item of signoff/pending, whatever its key
    pending = datasheet.read_pending(ROOT / "signoff" / "pending")
    assert pending
    for key in pending:
        assert f"``{key.split(':')[-1]}``" in text


def test_merit_with_both_inputs(tmp_path):
    run = make_run(tmp_path / "run")
    make_cases.write_figures(run / "moivo" / "spec" / "rated_a" / "tt", HOST_FIGURES["rated_a"])
    context = datasheet.collect(datasheet.parse([str(run), "--records", str(RECORDS),
                                                 "--layout", str(tmp_path / "none")]), [])
    quarter = datasheet.figure_of_merit(context, "A", "quarter")
    rated = datasheet.figure_of_merit(context, "A", "rated")
    assert not quarter["missing"]
    # no row rated_bp_thd in the made-up run, so the rated input is not used
    assert rated["missing"] == ["a rated input at f0 held by row rated_bp_thd"]
    text = "\n".join(datasheet.merit_section(context))
    assert "-40 dBc input at f0/4" in text and "rated input at f0" in text

    add_rated_row(run)
    context = datasheet.collect(datasheet.parse([str(run), "--records", str(RECORDS),
                                                 "--layout", str(tmp_path / "none")]), [])
    rated = datasheet.figure_of_merit(context, "A", "rated")
    assert not rated["missing"]
    assert rated["amplitude"] == pytest.approx(9.6e-3)
    # the same power and noise, a smaller input: a lower dynamic range and a larger FOM
    assert rated["dr_db"] < quarter["dr_db"] and rated["fom"] > quarter["fom"]


def test_corner_of_a_row_at_its_own_parameters():
    assert datasheet.corner_of("tt") == "tt"
    assert datasheet.corner_of("fast_hot fcode=0 qcode=7") == "fast_hot"
    assert datasheet.corner_of("tt sample 7") == "tt sample 7"
