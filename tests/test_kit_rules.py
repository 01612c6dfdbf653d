import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tests" / "cases")]

import make_rule_cases  # noqa: E402

SCRIPT = ROOT / "scripts" / "kit_rules.py"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return make_rule_cases.write_cases(tmp_path_factory.mktemp("rule_cases"))


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def test_kit_files_present():
    assert (KIT / "sg13g2.lyp").is_file()
    assert (KIT / "drc/rule_decks/sg13g2_tech_default.json").is_file()


def test_clean(cases):
    result, figures = run(cases["clean"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["TOP.LU.b_distance_um"] == pytest.approx(10, abs=0.03)
    assert figures["TOP.LU.b_rule_um"] == 20
    assert figures["TOP.M1.e_rule_um"] == pytest.approx(0.22)
    assert figures["TOP.M3.f_rule_um"] == pytest.approx(0.6)
    assert figures["TOP.TM2.bR_rule_um"] == 5
    assert figures["kit_rules_violations"] == 0


@pytest.mark.parametrize("name, distance, code", [
    ("lu_inside", 19.9, 0),
    ("lu_outside", 20.1, 1),
    ("lu_worst_last", 22, 1),
    ("lu_worst_first", 22, 1),
])
def test_tie_distance(cases, name, distance, code):
    result, figures = run(cases[name])
    assert result.returncode == code, result.stdout + result.stderr
    assert figures["TOP.LU.b_distance_um"] == pytest.approx(distance, abs=0.03)


def test_far_end_of_long_nplus(cases):
    result, figures = run(cases["lu_long_strip"])
    assert result.returncode == 1, result.stdout
    assert figures["TOP.LU.b_distance_um"] == pytest.approx(39, abs=0.05)


def test_uncontacted_tap_is_no_tie(cases):
    result, figures = run(cases["lu_uncontacted"])
    assert result.returncode == 1
    assert "TOP.LU.b_distance_um = inf" in result.stdout


def test_nplus_in_nwell_needs_no_tie(cases):
    result, figures = run(cases["lu_in_nwell"])
    assert result.returncode == 0, result.stdout
    assert figures["TOP.LU.b_nplus_areas"] == 0


@pytest.mark.parametrize("rule", sorted(make_rule_cases.SPACING))
def test_wide_space_outside(cases, rule):
    space = make_rule_cases.SPACING[rule][3]
    result, figures = run(cases[f"{rule}_outside"])
    assert result.returncode == 1, result.stdout
    assert figures[f"TOP.{rule}_space_um"] == pytest.approx(space, abs=0.001)
    assert f"violation: TOP {rule}:" in result.stdout


@pytest.mark.parametrize("rule", sorted(make_rule_cases.SPACING))
def test_wide_space_inside(cases, rule):
    space = make_rule_cases.SPACING[rule][4]
    result, figures = run(cases[f"{rule}_inside"])
    assert result.returncode == 0, result.stdout
    assert figures[f"TOP.{rule}_space_um"] == pytest.approx(space, abs=0.001)


def test_short_run_is_allowed(cases):
    result, figures = run(cases["M1.e_short_run"])
    assert result.returncode == 0, result.stdout
    assert figures["TOP.M1.e_space_um"] == float("inf")


@pytest.mark.parametrize("name", ["m2_least_last", "m2_least_first"])
def test_least_space_in_both_orders(cases, name):
    result, figures = run(cases[name])
    assert result.returncode == 0, result.stdout
    assert figures["TOP.M2.e_space_um"] == pytest.approx(0.25, abs=0.001)


def test_notch_in_one_polygon(cases):
    result, figures = run(cases["m2_notch"])
    assert result.returncode == 1, result.stdout
    assert figures["TOP.M2.e_space_um"] == pytest.approx(0.22, abs=0.001)


def test_worst_file_fails_the_run(cases):
    result, _ = run(cases["clean"], cases["lu_outside"])
    assert result.returncode == 1
    result, _ = run(cases["lu_outside"], cases["clean"])
    assert result.returncode == 1


def test_missing_file(cases, tmp_path):
    result, _ = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_file(cases):
    result, _ = run(cases["garbled"])
    assert result.returncode == 2
    assert "unreadable" in result.stderr


def test_missing_layer_section(cases, tmp_path):
    text = (KIT / "sg13g2.lyp").read_text()
    layers = tmp_path / "no_psd.lyp"
    layers.write_text(text.replace("<name>pSD.drawing</name>", "<name>pSD.other</name>"))
    result, _ = run(cases["clean"], "--layers", layers)
    assert result.returncode == 2
    assert "pSD.drawing" in result.stderr


def test_missing_rule_value(cases, tmp_path):
    table = json.loads((KIT / "drc/rule_decks/sg13g2_tech_default.json").read_text())
    del table["drc_rules"]["TM2_bR_cr"]
    rules = tmp_path / "rules.json"
    rules.write_text(json.dumps(table))
    result, _ = run(cases["clean"], "--rules", rules)
    assert result.returncode == 2
    assert "TM2_bR_cr" in result.stderr
