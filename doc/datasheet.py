#!/usr/bin/env python3
"""Write the Moivo datasheet, its plots and the README's table of results from a signoff run."""

import argparse
import csv
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, measure_bench_sweep, near_path, read_sweep  # noqa: E402
from measure.biquad import OUTPUTS, Response  # noqa: E402
from measure.records import FIGURE  # noqa: E402
from measure.wrdata import read_text  # noqa: E402

GENERATOR = "doc/datasheet.py"
EXIT_BAD_DATA = 2
CONFIGS = ("moivo", "moivo_core")
RANGES = ("A", "B")
UNIT_HZ = {"A": 1e3, "B": 1e4}
CODES = range(8)
README_START = "<!-- results: written by doc/datasheet.py from a signoff run -->"
README_END = "<!-- end of results -->"

# records of the long runs, with the columns that make a row unique
RECORDS = {
    "sweeps": (("corner", "range", "fcode", "qcode", "f0_hz", "q", "shape_db", "ap_phase_err_deg"),
               ("corner", "range", "fcode", "qcode")),
    "noise": (("corner", "range", "frequency_hz", "lp_v_rthz", "bp_v_rthz", "hp_v_rthz"),
              ("corner", "range", "frequency_hz")),
    "noise_top": (("corner", "range", "fcode", "lp_noise_uv"), ("corner", "range", "fcode")),
    "group_delay": (("corner", "range", "frequency_hz", "ap_group_delay_s"),
                    ("corner", "range", "frequency_hz")),
    "supply_codes": (("corner", "range", "fcode", "qcode", "idd_ua"),
                     ("corner", "range", "fcode", "qcode")),
    "supply_codes_op": (("corner", "range", "fcode", "qcode", "idd_ua"),
                        ("corner", "range", "fcode", "qcode")),
    "mismatch": (("sample", "f0_a_hz", "f0_b_hz", "q_a", "q_b", "shape_db"), ("sample",)),
    "thd_amplitude": (("source", "corner", "range", "fcode", "frequency_hz", "amplitude_vpp",
                       "thd_dbc"),
                      ("source", "corner", "range", "fcode", "frequency_hz", "amplitude_vpp")),
    "rated_inputs": (("corner", "qcode", "ratio", "frequency_hz", "vin_small_vpp", "vin_large_vpp",
                      "lp_thd_small_dbc", "lp_thd_large_dbc", "bp_thd_small_dbc",
                      "bp_thd_large_dbc", "lp_rated_vpp", "bp_rated_vpp", "lp_swing_vpp",
                      "bp_swing_vpp", "lp_found", "bp_found"),
                     ("corner", "qcode", "ratio")),
}
POSITIVE = {"f0_hz", "q", "frequency_hz", "lp_v_rthz", "bp_v_rthz", "hp_v_rthz", "lp_noise_uv",
            "ap_group_delay_s", "idd_ua", "amplitude_vpp", "f0_a_hz", "f0_b_hz", "q_a", "q_b",
            "ratio", "vin_small_vpp", "vin_large_vpp", "lp_rated_vpp", "bp_rated_vpp",
            "lp_swing_vpp", "bp_swing_vpp"}
SOURCES = ("model", "transistors")
IDENTIFIER = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")

# mismatch record columns and the rows whose 3 sigma they give
MISMATCH_ROWS = {"f0_a_hz": "f0_mid_a", "f0_b_hz": "f0_mid_b", "q_a": "q_nom_a",
                 "q_b": "q_nom_b", "shape_db": "function"}

SOURCE_WORDS = {
    "extracted core": "the core from its extracted layout, the DAC, constant-gm cell and pools "
                      "on the schematic",
    "extracted layout": "the drawn cell from its extracted layout",
    "schematic": "every block on the schematic",
    "model": "the Verilog-A model",
}

# Device footprint for the area estimate: each finger is counted with one contacted source or
# drain strip, which is what a gate needs beside it on this kit.
SOURCE_DRAIN_UM = 0.38
THD_TARGET_DBC = -40.0
THD_FREQUENCY_SWEEP_VPP = 0.1


# readers

def read_csv(path, columns):
    """[(line number, {column: text})] of a CSV whose header is exactly `columns`."""
    text = read_text(path)
    if not text.strip():
        raise MeasureError(path, "file is empty")
    if not text.endswith("\n"):
        raise MeasureError(path, "last line has no line end (truncated?)")
    reader = csv.reader(text.splitlines(), strict=True)
    rows = []
    header = None
    try:
        for fields in reader:
            number = reader.line_num
            if not fields or not "".join(fields).strip():
                continue
            fields = [text.strip() for text in fields]
            if header is None:
                header = fields
                if tuple(header) != tuple(columns):
                    raise MeasureError(path, f"columns are {','.join(header)}, "
                                             f"expected {','.join(columns)}")
                continue
            if len(fields) != len(columns):
                raise MeasureError(path, f"line {number} has {len(fields)} fields, expected "
                                         f"{len(columns)} (truncated?)")
            rows.append((number, dict(zip(columns, fields))))
    except csv.Error as error:
        raise MeasureError(path, f"line {reader.line_num}: {error}") from None
    if not rows:
        raise MeasureError(path, "no data rows")
    return rows


def number(path, line, column, text, positive=False):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(path, f"line {line}: {column} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(path, f"line {line}: {column} is {text}")
    if positive and value <= 0:
        raise MeasureError(path, f"line {line}: {column} {text} is not positive")
    return value


def integer(path, line, column, text, allowed):
    try:
        value = int(text)
    except ValueError:
        raise MeasureError(path, f"line {line}: {column} '{text}' is not an integer") from None
    if value not in allowed:
        raise MeasureError(path, f"line {line}: {column} {value} is outside "
                                 f"{min(allowed)} to {max(allowed)}")
    return value


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_values(path):
    values = []
    for line, fields in read_csv(path, ("row", "where", "value", "unit", "netlist")):
        if not IDENTIFIER.match(fields["row"]):
            raise MeasureError(path, f"line {line}: row '{fields['row']}' is not a row name")
        if not fields["where"]:
            raise MeasureError(path, f"line {line}: where is empty")
        values.append(Value(fields["row"], fields["where"],
                            number(path, line, "value", fields["value"]),
                            fields["unit"], fields["netlist"]))
    return values


@dataclass
class Record:
    """The rows of a record with every value, and the points that its target could not measure,
    which it writes with their measured values empty (key columns only)."""
    name: str
    path: Path
    rows: list
    failed: list = field(default_factory=list)

    def where(self, **conditions):
        return [row for row in self.rows
                if all(row[key] == value for key, value in conditions.items())]


def read_record(name, path):
    columns, key = RECORDS[name]
    rows, failed = [], []
    seen = {}
    measured = [column for column in columns if column not in key]
    for line, fields in read_csv(path, columns):
        empty = [column for column in measured if not fields[column]]
        if empty and len(empty) < len(measured):
            raise MeasureError(path, f"line {line}: {empty[0]} is empty beside measured values")
        row = {}
        for column, text in fields.items():
            if empty and column not in key:
                continue
            if column == "corner":
                if not IDENTIFIER.match(text):
                    raise MeasureError(path, f"line {line}: corner '{text}' is not a corner name")
                row[column] = text
            elif column == "source":
                if text not in SOURCES:
                    raise MeasureError(path, f"line {line}: source '{text}' is not "
                                             f"{' or '.join(SOURCES)}")
                row[column] = text
            elif column == "range":
                row[column] = integer(path, line, column, text, range(2))
            elif column in ("fcode", "qcode"):
                row[column] = integer(path, line, column, text, CODES)
            elif column == "sample":
                row[column] = integer(path, line, column, text, range(1_000_000))
            else:
                row[column] = number(path, line, column, text, positive=column in POSITIVE)
        identity = tuple(row[column] for column in key)
        if identity in seen:
            raise MeasureError(path, f"line {line} repeats line {seen[identity]} "
                                     f"({', '.join(key)})")
        seen[identity] = line
        (failed if empty else rows).append(row)
    return Record(name, Path(path), rows, failed)


def read_records(folder):
    """({name: Record} of the records present, [names missing])."""
    present, missing = {}, []
    for name in RECORDS:
        path = Path(folder) / f"{name}.csv"
        if path.exists():
            present[name] = read_record(name, path)
        else:
            missing.append(name)
    return present, missing


@dataclass
class Spec:
    name: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    about: str = ""
    samples: int = 0
    statistic: str = ""
    stretch: bool = False
    corners: list = None
    reason: str = ""

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def holds(self, value):
        return ((self.low is None or value >= self.low - 1e-12 * abs(self.low))
                and (self.high is None or value <= self.high + 1e-12 * abs(self.high)))


def read_config(path, root=ROOT):
    """(corners, [Spec]) of a signoff configuration and the files it includes."""
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(path, f"not TOML ({error})") from None
    corners, specs = [], []
    if "include" in data:
        corners, specs = read_config(root / data["include"], root)
    corners += data.get("corner", [])
    for entry in data.get("spec", []):
        try:
            specs.append(Spec(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                              entry.get("unit", ""), entry.get("about", ""),
                              entry.get("samples", 0), entry.get("statistic", ""),
                              entry.get("stretch", False), entry.get("corners"),
                              entry.get("reason", "")))
        except KeyError as error:
            raise MeasureError(path, f"a [[spec]] row has no {error.args[0]}") from None
    return corners, specs


def read_report(path):
    try:
        report = json.loads(read_text(path))
        items = report["checks"]["spec"]["items"]
        statuses = {item["name"]: (item["status"], item.get("text", "")) for item in items}
    except ValueError as error:
        raise MeasureError(path, f"not JSON ({error})") from None
    except (KeyError, TypeError):
        raise MeasureError(path, "no checks.spec.items") from None
    return report, statuses


def read_pending(path):
    pending = {}
    if not Path(path).exists():
        return pending
    for line in read_text(path).splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            pending[key] = reason.strip()
    return pending


def figures_in(path):
    figures = {}
    if Path(path).exists():
        for line in read_text(path).splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return figures


def run_figures(folder):
    figures = {}
    for name in ("run.log", "post.log", "command.log"):
        figures.update(figures_in(Path(folder) / name))
    return figures


def bench_source(bench_folder):
    """How a bench's run simulated the filter, from the cells file that signoff wrote."""
    if bench_folder.name == "model":
        return "model"
    for run in sorted(bench_folder.glob("*/cells.spice")):
        headings = [line[1:].strip() for line in read_text(run).splitlines()
                    if line.startswith("* ") and not line.startswith("* The cells")]
        extracted = [text for text in headings if text.endswith("extracted by Magic")]
        if extracted and len(extracted) < len(headings):
            return "extracted core"
        if extracted:
            return "extracted layout"
        return "schematic"
    return None


# numbers as printed

def show(value, digits=4):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return ""
    if value == 0:
        return "0"
    size = abs(value)
    if size < 1e-3 or size >= 1e7:
        return f"{value:.2e}"
    places = max(0, digits - 1 - int(math.floor(math.log10(size))))
    return f"{value:.{places}f}"


def show_row(row, value):
    """As show, but a row whose every value is a whole number prints whole numbers."""
    if value is not None and all(float(item).is_integer() for item in row.all_values()):
        return str(int(value))
    return show(value)


def limit_text(spec):
    unit = f" {spec.unit}" if spec.unit else ""
    if spec.low is not None and spec.high is not None:
        return f"{spec.low:g} to {spec.high:g}{unit}"
    if spec.high is not None:
        return f"at most {spec.high:g}{unit}"
    return f"at least {spec.low:g}{unit}"


# the run

@dataclass
class Row:
    spec: Spec
    config: str
    corners: dict = field(default_factory=dict)
    samples: list = field(default_factory=list)
    bounds: list = field(default_factory=list)
    bounds_count: int = 0
    status: str = "not run"
    reason: str = ""
    source: str = None
    mismatch: "Row" = None
    record_sigma: tuple = None

    @property
    def measured(self):
        return bool(self.corners or self.samples or self.bounds)

    def all_values(self):
        return list(self.corners.values()) + self.samples + self.bounds


@dataclass
class Run:
    folder: Path
    config: str
    corners: list
    specs: list
    values: list
    report: dict
    statuses: dict
    sources: dict
    corner_table: list

    def bench_folder(self, bench):
        return self.folder / self.config / "spec" / bench


def read_run(folder, config):
    corners, specs = read_config(ROOT / "signoff" / f"{config}.toml")
    base = Path(folder) / config
    values = read_values(base / "spec" / "values.csv")
    report, statuses = read_report(base / "report.json")
    sources = {}
    spec_folder = base / "spec"
    for bench in sorted({spec.bench for spec in specs}):
        if bench == "model":
            sources[bench] = "model"
        elif (spec_folder / bench).is_dir():
            sources[bench] = bench_source(spec_folder / bench)
    return Run(Path(folder), config, [corner["name"] for corner in corners], specs, values,
               report, statuses, sources, corners)


SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
THREE_SIGMA = re.compile(r"3sigma of (\d+) samples")


def corner_of(where):
    """The corner of a value, also for a row run at its own parameters ('tt fcode=0')."""
    corner, *params = where.split()
    if params and all("=" in param for param in params):
        return corner
    return where


def build_rows(run, pending, warnings):
    rows = {}
    for spec in run.specs:
        row = Row(spec, run.config, source=run.sources.get(spec.bench))
        for value in (value for value in run.values if value.row == spec.name):
            corner = corner_of(value.where)
            if corner in run.corners:
                row.corners.setdefault(corner, value.value)
            elif SAMPLE.match(value.where):
                row.samples.append(value.value)
            elif THREE_SIGMA.search(value.where):
                row.bounds.append(value.value)
                row.bounds_count = int(THREE_SIGMA.search(value.where).group(1))
            else:
                warnings.append(f"{run.config}: row {spec.name} at '{value.where}' is not a "
                                f"corner or sample of the configuration, left out")
        row.status, row.reason = judge(row, run, pending, warnings)
        rows[spec.name] = row
    return rows


def judge(row, run, pending, warnings):
    spec = row.spec
    key = f"{run.config}:spec:{spec.name}"
    reported = run.statuses.get(spec.name)
    if not row.measured:
        reason = pending.get(key) or (reported[1] if reported else "no value in the run")
        return "not run", reason
    held = all(spec.holds(value) for value in row.all_values())
    if reported and (reported[0] == "pass") != held:
        warnings.append(f"{run.config}: row {spec.name} is '{reported[0]}' in report.json but "
                        f"its values {'hold' if held else 'miss'} the limit")
    if reported:
        held = reported[0] == "pass"
    if spec.stretch:
        return ("stretch, met" if held else "stretch, missed"), ""
    if held:
        return "met", ""
    if key in pending:
        return "missed, open", pending[key]
    return "missed", ""


def fold_mismatch(rows, records):
    """Rows that repeat another over mismatch samples go into that row's 3 sigma column."""
    folded = {}
    for name, row in rows.items():
        base = name[:-len("_mismatch")] if name.endswith("_mismatch") else None
        if base and base in rows:
            rows[base].mismatch = row
        else:
            folded[name] = row
    mismatch = records.get("mismatch")
    if mismatch:
        for column, name in MISMATCH_ROWS.items():
            if name in folded:
                values = np.array([entry[column] for entry in mismatch.rows])
                folded[name].record_sigma = sigma_bounds(values)
    return folded


def sigma_bounds(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        return None
    mean, sigma = values.mean(), values.std(ddof=1)
    return mean - 3 * sigma, mean + 3 * sigma, len(values)


def mismatch_text(row):
    other = row.mismatch
    if other is not None and other.bounds:
        return (f"{show(min(other.bounds))} to {show(max(other.bounds))} "
                f"({other.bounds_count} samples)")
    if other is not None and other.samples:
        values = np.array(other.samples)
        if np.all(values == values[0]):
            return f"{show_row(other, values[0])} in every one of {len(values)} samples"
        low, high, count = sigma_bounds(values)
        return f"{show(low)} to {show(high)} ({count} samples)"
    if row.record_sigma:
        low, high, count = row.record_sigma
        return f"{show(low)} to {show(high)} ({count} samples, mismatch record)"
    return ""


def combined_status(row):
    if row.mismatch is None or row.mismatch.status == row.status:
        return row.status
    return f"{row.status}; over mismatch {row.mismatch.status}"


# measurements from the run's files

def sweep_figures(path):
    try:
        return measure_bench_sweep(path)
    except MeasureError:
        return None


def code_sweeps(run, warnings):
    """{(corner, range, 'f'|'q', code): Figures} from the codes bench files."""
    table = {}
    folder = run.bench_folder("codes")
    for corner in run.corners:
        for letter in RANGES:
            for kind in "fq":
                for code in CODES:
                    path = folder / corner / f"codes_{letter.lower()}_{kind}{code}.dat"
                    if not path.exists():
                        continue
                    figures = sweep_figures(path)
                    if figures is None:
                        warnings.append(f"{path}: no f0 or Q could be read, left out")
                        continue
                    table[(corner, letter, kind, code)] = figures
    return table


@dataclass
class Point:
    f0: float
    q: float


def codes_from_record(record):
    table = {}
    for entry in record.rows:
        letter = RANGES[entry["range"]]
        figures = Point(entry["f0_hz"], entry["q"])
        if entry["qcode"] == 1:
            table[(entry["corner"], letter, "f", entry["fcode"])] = figures
        if entry["fcode"] == 4:
            table[(entry["corner"], letter, "q", entry["qcode"])] = figures
    return table


def input_impedance(sweep, f0, q, gm3_r1, r1_ohm):
    """|Z| at VIN: the source sees R1 at f0 and more on either side, as R1 / (gm3 R1 BP)."""
    response = Response(sweep, f0, q)
    rows = []
    for ratio in (0.1, 0.5, 1.0, 2.0, 4.0):
        bp = response.at("bp", ratio * f0)[0]
        rows.append((ratio, r1_ohm / (gm3_r1 * abs(bp))))
    return rows


def group_delay(sweep, output="ap"):
    phase = np.unwrap(np.angle(sweep.outputs[output]))
    omega = 2 * np.pi * sweep.frequency
    return -np.gradient(phase, omega)


def thd_amplitude_at(entries, target=THD_TARGET_DBC):
    """(largest amplitude in Vpp at the target THD, True if the curve reached the target)."""
    points = sorted((entry["amplitude_vpp"], entry["thd_dbc"]) for entry in entries)
    if not points or points[0][1] > target:
        return None, False
    for (a_low, t_low), (a_high, t_high) in zip(points, points[1:]):
        if t_low <= target < t_high:
            share = (target - t_low) / (t_high - t_low)
            return math.exp(math.log(a_low) + share * (math.log(a_high) - math.log(a_low))), True
    return points[-1][0], False


# area and layout

SI = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
SPICE_NUMBER = re.compile(r"(?<![A-Za-z_0-9.])(\d+\.?\d*(?:[eE][+-]?\d+)?|\.\d+(?:[eE][+-]?\d+)?)"
                          r"(meg|[fpnumk])?(?![A-Za-z_0-9])", re.I)
DEVICES = {"sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos", "cap_cmim": "mim", "rhigh": "res",
           "cparasitic": None}


def spice_value(text, parameters):
    expression = SPICE_NUMBER.sub(
        lambda match: repr(float(match.group(1)) * SI.get((match.group(2) or "").lower(), 1.0)),
        text.strip().strip("{}'"))
    try:
        return float(eval(expression, {"__builtins__": {}, "floor": math.floor}, parameters))
    except Exception:
        raise ValueError(f"'{text}' can't be evaluated") from None


def read_subcircuits(folder):
    subcircuits = {}
    for path in sorted(Path(folder).glob("*.sp")):
        lines = []
        for raw in read_text(path).splitlines():
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line.strip())
        current = None
        for line in lines:
            tokens = line.split()
            if tokens[0].lower() == ".subckt":
                defaults = [token.split("=", 1) for token in tokens[2:] if "=" in token]
                current = {"defaults": defaults, "body": [], "path": path}
                subcircuits[tokens[1]] = current
            elif tokens[0].lower() == ".ends":
                current = None
            elif current is not None:
                current["body"].append(line)
    return subcircuits


def device_area(subcircuits, name, given=None, parents=()):
    """{'mos', 'mim', 'res': um^2} of one subcircuit, each MOS finger with its source or drain."""
    if name in parents:
        raise ValueError(f"{name} instantiates itself")
    cell = subcircuits[name]
    parameters = {}
    for key, text in cell["defaults"]:
        parameters[key] = spice_value(text, parameters)
    parameters.update(given or {})
    total = {"mos": 0.0, "mim": 0.0, "res": 0.0}
    for line in cell["body"]:
        tokens = line.split()
        if tokens[0].lower() == ".param":
            for key, text in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
                parameters[key] = spice_value(text, parameters)
            continue
        if not tokens[0].lower().startswith("x"):
            continue
        model = [token for token in tokens[1:] if "=" not in token][-1]
        values = {key: spice_value(text, parameters)
                  for key, text in (token.split("=", 1) for token in tokens[1:] if "=" in token)}
        if model in DEVICES:
            kind = DEVICES[model]
            if kind == "mos":
                fingers = values.get("ng", 1.0)
                width = values["w"] * 1e6 / fingers
                total[kind] += width * (fingers * values["l"] * 1e6
                                        + (fingers + 1) * SOURCE_DRAIN_UM)
            elif kind:
                total[kind] += values["w"] * values["l"] * 1e12
        elif model in subcircuits:
            part = device_area(subcircuits, model, values, parents + (name,))
            for kind in total:
                total[kind] += part[kind]
        else:
            raise ValueError(f"{cell['path'].name}: {model} is neither a device nor a subcircuit")
    return total


def top_instances(subcircuits, top="moivo"):
    instances = []
    for line in subcircuits[top]["body"]:
        tokens = line.split()
        if tokens[0].lower().startswith("x"):
            instances.append((tokens[0], [token for token in tokens[1:] if "=" not in token][-1]))
    return instances


def gds_area(path):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells")
    box = tops[0].dbbox()
    return box.width(), box.height()


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def area_figures(layout_folder, run, warnings):
    """Drawn core, estimated rest, and the factor that turns device area into drawn area."""
    result = {"core": None, "rest": None, "why": ""}
    paths = {name: Path(layout_folder) / f"{name}.gds"
             for name in ("moivo_core", "moivo_cap", "moivo_res")}
    missing = [str(path) for path in paths.values() if not path.exists()]
    if missing:
        result["why"] = f"no {', '.join(missing)} (make layout)"
        return result
    try:
        sizes = {name: gds_area(path) for name, path in paths.items()}
    except ImportError:
        result["why"] = "the klayout module is not installed"
        return result
    except (RuntimeError, ValueError) as error:
        result["why"] = str(error)
        return result
    result["core"] = sizes["moivo_core"]
    result["gds"] = paths["moivo_core"]
    recorded = run.report.get("inputs", {}).get("build/layout/moivo_core.gds")
    result["same_gds"] = recorded == sha256(paths["moivo_core"]) if recorded else None
    if result["same_gds"] is False:
        warnings.append(f"{paths['moivo_core']} is not the GDS that the run simulated")

    try:
        subcircuits = read_subcircuits(ROOT / "ip")
        core = device_area(subcircuits, "moivo_core")
        rest = {}
        for instance, model in top_instances(subcircuits):
            if model != "moivo_core":
                rest[f"{model} ({instance})"] = device_area(subcircuits, model)
    except (KeyError, ValueError, IndexError) as error:
        result["why"] = f"the circuits in ip/ can't be read for the estimate ({error})"
        return result
    passives = sum(width * height for name, (width, height) in sizes.items()
                   if name != "moivo_core")
    core_width, core_height = sizes["moivo_core"]
    factor = (core_width * core_height - passives) / core["mos"]
    result.update(core_mos=core["mos"], passives=passives, factor=factor,
                  rest={name: part["mos"] + part["mim"] for name, part in rest.items()})
    result["rest_total"] = factor * sum(result["rest"].values())
    return result


def kit_rules(gds):
    """{name: (space, rule)} and the LU.b figures of scripts/kit_rules.py on the core's GDS."""
    if gds is None:
        return None, "no GDS of the core"
    try:
        done = subprocess.run([sys.executable, str(ROOT / "scripts" / "kit_rules.py"), str(gds)],
                              capture_output=True, text=True, timeout=600, cwd=ROOT)
    except (OSError, subprocess.TimeoutExpired) as error:
        return None, f"scripts/kit_rules.py did not finish ({error})"
    figures = figures_in_text(done.stdout)
    if done.returncode not in (0, 1) or not figures:
        message = (done.stderr.strip() or done.stdout.strip()).splitlines()
        return None, f"scripts/kit_rules.py failed ({message[-1] if message else done.returncode})"
    return figures, ""


def figures_in_text(text):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^moivo_core\.(\S+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# revision

def revision_of(run_folder, given):
    if given:
        return given, "given"
    for config in CONFIGS:
        for path in (Path(run_folder) / "revision", Path(run_folder) / config / "revision"):
            words = read_text(path).split() if path.exists() else []
            if words:
                return words[0], "recorded"
        report = Path(run_folder) / config / "report.json"
        if report.exists():
            try:
                data = json.loads(read_text(report))
            except ValueError:
                continue
            for key in ("revision", "commit"):
                if data.get(key):
                    return str(data[key]), "recorded"
    return None, ""


def check_revision(revision, run, warnings):
    """Compare the run's input files with the same files at the revision."""
    inputs = run.report.get("inputs", {})
    differ = []
    for path, digest in inputs.items():
        if path.startswith("build/"):
            continue
        try:
            content = subprocess.run(["git", "show", f"{revision}:{path}"], cwd=ROOT,
                                     capture_output=True, timeout=60, check=True).stdout
        except (OSError, subprocess.SubprocessError):
            differ.append(path)
            continue
        if hashlib.sha256(content).hexdigest() != digest:
            differ.append(path)
    if differ:
        warnings.append(f"{run.config}: {len(differ)} input files of the run differ from "
                        f"revision {revision} or are not in it ({', '.join(differ[:4])})")
    return not differ


def head_revision():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.SubprocessError):
        return ""
    return done.stdout.strip() if done.returncode == 0 else ""


def record_revision(path):
    try:
        done = subprocess.run(["git", "log", "-1", "--format=%h", "--", str(path)], cwd=ROOT,
                              capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.SubprocessError):
        return ""
    return done.stdout.strip()


# plots

CORNER_COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
OUTPUT_COLOURS = dict(zip(OUTPUTS, ("black", "tab:blue", "tab:red", "tab:green", "tab:purple")))
PLOT_DPI = 85


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3,
                         "legend.fontsize": 7, "legend.frameon": False})
    return plt


def corner_rank(corner):
    ranks = list(CORNER_COLOURS)
    return (ranks.index(corner), "") if corner in ranks else (len(ranks), corner)


def colour(corner, index=0):
    spare = ("tab:green", "tab:orange", "tab:purple", "tab:brown", "tab:olive", "tab:cyan")
    return CORNER_COLOURS.get(corner, spare[index % len(spare)])


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Software": GENERATOR})
    import matplotlib.pyplot as plt
    plt.close(figure)
    return path.name


def plot_responses(sweeps, path):
    plt = pyplot()
    figure, axes = plt.subplots(2, 2, figsize=(7.0, 4.4), sharex="col",
                                gridspec_kw={"height_ratios": (2, 1)})
    for column, (letter, (sweep, f0)) in enumerate(sweeps.items()):
        top, bottom = axes[0][column], axes[1][column]
        for output in OUTPUTS:
            magnitude = 20 * np.log10(np.maximum(np.abs(sweep.outputs[output]), 1e-6))
            top.semilogx(sweep.frequency, magnitude, color=OUTPUT_COLOURS[output],
                         label=output.upper(), linewidth=1)
        top.set_ylim(-40, 12)
        top.set_title(f"range {letter}, F = 4, Q code 1, f0 = {show(f0)} Hz")
        top.set_ylabel("gain (dB)")
        top.axvline(f0, color="grey", linewidth=0.6, linestyle=":")
        bottom.semilogx(sweep.frequency, np.degrees(np.unwrap(np.angle(sweep.outputs["ap"]))),
                        color=OUTPUT_COLOURS["ap"], linewidth=1)
        bottom.axvline(f0, color="grey", linewidth=0.6, linestyle=":")
        bottom.set_ylabel("AP phase (deg)")
        bottom.set_xlabel("frequency (Hz)")
        bottom.set_yticks(range(-360, 1, 90))
    axes[0][0].legend(loc="lower left", ncol=5)
    return save(figure, path)


def plot_codes(table, corners, kind, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 2.8))
    for axis, letter in zip(axes, RANGES):
        for index, corner in enumerate(corners):
            codes = [code for code in CODES if (corner, letter, kind, code) in table]
            if not codes:
                continue
            values = [table[(corner, letter, kind, code)] for code in codes]
            series = ([value.f0 / 1e3 for value in values] if kind == "f"
                      else [value.q for value in values])
            axis.plot(codes, series, marker="o", markersize=3, linewidth=1,
                      color=colour(corner, index), label=corner)
        if kind == "f":
            axis.plot(list(CODES), [(code + 1) * UNIT_HZ[letter] / 1e3 for code in CODES],
                      color="grey",
                      linestyle="--", linewidth=0.8, label="nominal")
            axis.set_xlabel("F code (Q code 1)")
            axis.set_ylabel("f0 (kHz)")
        else:
            axis.plot(list(CODES), [4 / (code + 1) for code in CODES], color="grey",
                      linestyle="--", linewidth=0.8, label="4/(Qc + 1)")
            axis.set_xlabel("Q code (F = 4)")
            axis.set_ylabel("Q")
        axis.set_title(f"range {letter}")
        axis.legend()
    return save(figure, path)


def series_by(record, keys, x_key):
    groups = {}
    for entry in record.rows:
        groups.setdefault(tuple(entry[key] for key in keys), []).append(entry)
    order = [tuple(corner_rank(str(part)) for part in group) for group in groups]
    for _, group in sorted(zip(order, groups)):
        entries = sorted(groups[group], key=lambda entry: entry[x_key])
        yield group, entries


def plot_noise(record, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5.0, 3.0))
    for index, ((corner, number), entries) in enumerate(series_by(record, ("corner", "range"),
                                                                   "frequency_hz")):
        axis.loglog([entry["frequency_hz"] for entry in entries],
                    [entry["lp_v_rthz"] * 1e9 for entry in entries], linewidth=1,
                    color=colour(corner, index), linestyle="-" if number == 0 else "--",
                    label=f"{corner}, range {RANGES[number]}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("LP noise (nV/rtHz)")
    axis.legend()
    return save(figure, path)


def plot_group_delay(record, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 2.8))
    for index, ((corner, number), entries) in enumerate(series_by(record, ("corner", "range"),
                                                                   "frequency_hz")):
        axes[number].semilogx([entry["frequency_hz"] for entry in entries],
                              [entry["ap_group_delay_s"] * 1e6 for entry in entries],
                              linewidth=1, color=colour(corner, index), label=corner)
    for axis, letter in zip(axes, RANGES):
        axis.set_title(f"range {letter}")
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylabel("AP group delay (us)")
        if axis.lines:
            axis.legend()
    return save(figure, path)


def plot_thd(record, path):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.0), sharey=True)

    # against amplitude at f0/4, and against frequency at one amplitude, both at F = 4
    sweeps = {"amplitude": {}, "frequency": {}}
    for entry in record.rows:
        if entry["fcode"] != 4:
            continue
        f0 = (entry["fcode"] + 1) * 1e3 * (10 if entry["range"] else 1)
        group = (entry["source"], entry["corner"], entry["range"])
        if abs(entry["frequency_hz"] / f0 - 0.25) < 1e-3:
            sweeps["amplitude"].setdefault(group, []).append(
                (entry["amplitude_vpp"] * 1e3, entry["thd_dbc"]))
        if abs(entry["amplitude_vpp"] - THD_FREQUENCY_SWEEP_VPP) < 1e-9:
            sweeps["frequency"].setdefault(group, []).append(
                (entry["frequency_hz"] / f0, entry["thd_dbc"]))
    for axis, name in ((left, "amplitude"), (right, "frequency")):
        for index, (group, points) in enumerate(sorted(sweeps[name].items())):
            source, corner, number = group
            if len(points) < 2:
                continue
            points.sort()
            axis.plot([point[0] for point in points], [point[1] for point in points],
                      marker="o", markersize=2.5, linewidth=1, color=colour(corner, index),
                      linestyle="-" if source == "transistors" else "--",
                      label=f"{source}, {corner}, {RANGES[number]}")
        axis.axhline(THD_TARGET_DBC, color="grey", linewidth=0.6, linestyle=":")
        axis.grid(linewidth=0.3)
    left.set_xlabel("input amplitude at f0/4 (mVpp)")
    right.set_xlabel(f"input frequency over f0, {THD_FREQUENCY_SWEEP_VPP * 1e3:.0f} mVpp")
    right.set_xscale("log")
    left.set_ylabel("LP THD, F = 4 (dBc)")
    left.legend(fontsize=5.5)
    return save(figure, path)


def widest(record, fixed_key, swept_key, preferred):
    """The value of fixed_key under which the record sweeps most codes of swept_key."""
    spans = {}
    for entry in record.rows:
        spans.setdefault(entry[fixed_key], set()).add(entry[swept_key])
    return max(spans, key=lambda value: (len(spans[value]), value == preferred))


def plot_supply(record, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 2.8))
    fixed_q = widest(record, "qcode", "fcode", 1)
    fixed_f = widest(record, "fcode", "qcode", 4)
    for axis, (x_key, fixed_key, fixed) in zip(axes, (("fcode", "qcode", fixed_q),
                                                      ("qcode", "fcode", fixed_f))):
        for index, ((corner, number), entries) in enumerate(series_by(record, ("corner", "range"),
                                                                       x_key)):
            entries = [entry for entry in entries if entry[fixed_key] == fixed]
            if entries:
                axis.plot([entry[x_key] for entry in entries],
                          [entry["idd_ua"] for entry in entries], marker="o", markersize=3,
                          linewidth=1, color=colour(corner, index),
                          linestyle="-" if number == 0 else "--",
                          label=f"{corner}, range {RANGES[number]}")
        label = "F code" if x_key == "fcode" else "Q code"
        other = "Q code" if x_key == "fcode" else "F"
        axis.set_xlabel(f"{label} ({other} = {fixed})")
        axis.set_ylabel("VDD current (uA)")
        if axis.lines:
            axis.legend()
    return save(figure, path)


# reStructuredText

def simple_table(header, rows):
    cells = [[str(cell) for cell in header]] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(cells[0]), rule] + [line(row) for row in cells[1:]] + [rule, ""]


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            text = str(cell)
            lead = "   * -" if index == 0 else "     -"
            lines.append(f"{lead} {text}".rstrip())
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def paragraph(*sentences):
    text = " ".join(sentence.strip() for sentence in sentences if sentence)
    words, lines, current = text.split(), [], ""
    for word in words:
        if current and len(current) + 1 + len(word) > 99:
            lines.append(current)
            current = word
        else:
            current = f"{current} {word}" if current else word
    return lines + ([current] if current else []) + [""]


def figure_block(name, caption):
    return [f".. figure:: {name}", "", f"   {caption}", ""]


BLOCK_DIAGRAM = r"""
 VIN --R1--+------- X --------> INT1 in+          BP                LP
           |              LP -> INT1 in-  --+--> INT2 in+ --+------> LP
           +<-- QOTA out                    |  VREF -> in-  |
                QOTA in+ VREF, in- BP <-----+---------------|------> BP
                                           C1              C2
 HP pool: VREF - LP + X        AP pool: X - VIN + X        BS: follower of X

 IBIAS -> DAC (RANGE, F2..F0, Q2..Q0, PD) -> IINTA, IINTB (range references), segment enables,
          IQ, pool biases
 constant-gm cell on R2 -> ICGM -> DAC Q bank -> IQ (Q OTA tail)
""".strip("\n")


# the datasheet

@dataclass
class Context:
    runs: dict
    rows: dict
    folded: dict
    records: dict
    missing: list
    revision: str
    revision_how: str
    origin: str
    codes: dict
    codes_source: str
    ac: dict
    area: dict
    rules: dict
    rules_why: str
    model: dict
    pending: dict
    plots: dict
    warnings: list
    revision_matches: dict

    def run_name(self, *configs):
        origin = f" of {self.origin}" if self.origin else ""
        if self.revision_how == "matched":
            at = f"whose circuits and benches match revision {self.revision}"
        elif self.revision:
            at = f"at revision {self.revision}"
        else:
            at = "at a revision it did not record"
        names = " and ".join(f"signoff/{config}.toml" for config in configs)
        return f"signoff run{'s' if len(configs) > 1 else ''} {names}{origin} {at}"

    def row(self, name):
        for rows in self.rows.values():
            if name in rows:
                return rows[name]
        return None

    def corner(self, name):
        for corner in self.corner_table:
            if corner["name"] == name:
                return corner
        return None

    @property
    def corner_table(self):
        return self.runs["moivo"].corner_table

    def figure(self, name, default=None):
        """A figure that the tt run of a bench printed, as 'bench.name'."""
        bench, _, figure = name.partition(".")
        folder = self.runs["moivo"].bench_folder(bench) / "tt"
        if not folder.is_dir():
            folder = self.runs["moivo_core"].bench_folder(bench) / "tt"
        return run_figures(folder).get(figure, default)


def intro(context):
    lines = heading("Moivo", "=")
    lines += paragraph(
        "Moivo is a gm-C universal biquad for IHP SG13G2 on sg13_lv devices that draws a few",
        "microamperes. From one input VIN it gives lowpass (LP), bandpass (BP), highpass (HP),",
        "bandstop (BS) and allpass (AP) outputs at once. A 3-bit code F sets f0 in one of two",
        "ranges, about 1 to 8 kHz (range A) and 10 to 80 kHz (range B), and a 3-bit code Q sets Q",
        "from 4 down to 0.5. f0 follows the bias of two integrator OTAs, which the host's PTAT",
        "reference current on IBIAS sets, and Q rests on the ratio R2/R1 of two matched rhigh",
        "resistors.")
    lines += paragraph(
        f"The figures of the whole filter come from the {context.run_name('moivo')}, and those of",
        f"the drawn core alone from signoff/moivo_core.toml in the same run. Where a figure comes",
        "from another run, such as a record of a long sweep, it names that run. In every bench of",
        "the whole filter the core (integrator segments, Q OTA, canceller on X, range references,",
        "C1, C2, R1 and R2) is simulated from its extracted layout, while the DAC, the",
        "constant-gm cell, the pools and the power-down hold are on the schematic. The sign-off tool labels every row",
        "of that configuration \"schematic\", because the configuration is of kind models, so this",
        "datasheet gives the source of each figure from the cells that each bench actually ran:")
    lines += simple_table(("source", "what was simulated"),
                          [(name, text) for name, text in SOURCE_WORDS.items()])
    for config, matches in context.revision_matches.items():
        if matches is False:
            lines += paragraph(
                f"Note that some input files of signoff/{config}.toml in this run differ from the",
                f"same files at revision {context.revision}, so the run was not made from that",
                "revision alone.")
    lines += heading("Block diagram", "-")
    lines += ["::", ""] + [f"  {line}".rstrip() for line in BLOCK_DIAGRAM.splitlines()] + [""]
    lines += paragraph(
        "Each integrator of each range is four segments of weight 1, 1, 2 and 4. The F code",
        "switches segments on at their tail gates, so every selected segment runs at the same",
        "current density and f0 follows (F + 1) units. X is VIN less gm3 R1 times BP, so the Q",
        "OTA closes the damping loop through R1. HP, AP and BS are formed from X, LP and VIN by",
        "OTA adders (pools) and a follower.")
    return lines


def corner_rows(context):
    rows = []
    for corner in context.corner_table:
        params = corner.get("params", {})
        rows.append((corner["name"], corner.get("process", ""), f"{corner.get('vdd', '')} V",
                     f"{corner.get('temp', '')} C", corner.get("res", "typical"),
                     f"{params.get('vref', '')} V",
                     f"{show(params['iref'] * 1e9)} nA" if "iref" in params else ""))
    return rows


def least(context, bench, name, pick=min):
    values = corner_values(context, bench, name)
    return pick(values.values()) if values else None


def pins(context):
    corners = context.corner_table
    vdds = [corner["vdd"] for corner in corners if "vdd" in corner]
    vrefs = ", ".join(f"{corner['params']['vref']} V" for corner in corners
                      if "vref" in corner.get("params", {}))
    irefs = ", ".join(f"{show(corner['params']['iref'] * 1e9)} nA at {corner['temp']} C"
                      for corner in corners if "iref" in corner.get("params", {}))
    offset = context.row("output_offset")
    offset_limit = limit_text(offset.spec) if offset else "not specified"
    amplitude = thd_clause(context)

    rated = least(context, "rated_a", "rated_source_mvpp")
    rated_text = (f"Rated input {show(rated, 3)} mVpp at f0 and Q code 1 for LP, BP and HP, less "
                  "for AP, more away from f0 (see Input range and output swing)." if rated else
                  "The rated input at f0 was not measured.")
    low, high = least(context, "host_dc", "vin_dc_low_mv"), least(context, "host_dc",
                                                                   "vin_dc_high_mv")
    held = context.figure("host_ac.vin_dc_mv")
    dc_text = "DC at VREF."
    if held:
        dc_text = f"DC within {show(held, 2)} mV of VREF, where the responses hold."
    if low and high:
        dc_text += (f" Every output follows the DC within 5 mV from {show(low, 3)} mV below to "
                    f"{show(high, 3)} mV above VREF (see Host interface).")
    rvref = context.figure("host_ac.rvref_kohm")
    vref_text = (f"The benches drive it through 1 kOhm, and through {show(rvref, 3)} kOhm the "
                 "responses hold (see Host interface)." if rvref else
                 "The benches drive it through 1 kOhm.")
    pin_v = least(context, "host_dc", "ibias_pin_high_v")
    ibias_text = (f" The pin sits at {show(pin_v, 3)} V or more up to 120 % of IBIAS, which the "
                  "host's sink must allow." if pin_v else "")
    low_pct, high_pct = (least(context, "host_dc", "code_threshold_min_pct"),
                         least(context, "host_dc", "code_threshold_max_pct", max))
    cin = least(context, "host_dc", "code_cin_max_ff", max)
    code_text = (f"CMOS levels. The thresholds lie between {show(low_pct, 3)} % and "
                 f"{show(high_pct, 3)} % of VDD and the pin capacitance is at most {show(cin, 3)} "
                 "fF. The benches drive them through 1 kOhm." if low_pct and cin else
                 "Logic levels at VSS and VDD. The code pins drive CMOS gates only, and the "
                 "benches drive them through 1 kOhm. Their thresholds are not characterised.")
    range_a = least(context, "host_dc", "dc_offset_a_mv", max)
    if offset and range_a is not None and not offset.spec.holds(range_a):
        offset_limit += (f" at range B, F = 7, while range A at F = 4 reads up to {show(range_a, 3)} "
                         "mV (row output_offset_range_a)")
    load_int = context.figure("host_ac.rload_int_mohm")
    load_pool = context.figure("host_ac.rload_pool_mohm")
    lines = heading("Pins", "-")
    lines += list_table(("pin", "direction", "function", "electrical limits"), [
        ("VIN", "in", "filter input",
         f"{dc_text} {rated_text} The THD rows drive 100 mVpp at f0/4. {amplitude} The source "
         f"sees R1 (about {show(context.figure('passives.r1_kohm', 250.0))} kOhm) at f0 and "
         "more on either side (see Input impedance)."),
        ("VREF", "in", "mid-supply reference from the host",
         f"Half of VDD ({vrefs} at the corners). {vref_text}"),
        ("IBIAS", "in", "PTAT reference current, sunk by the host",
         f"{irefs}.{ibias_text}"),
        ("RANGE", "in", "0 selects range A, 1 range B", code_text),
        ("F2, F1, F0", "in", "f0 code, F = 4 is the middle code", "As RANGE."),
        ("Q2, Q1, Q0", "in", "Q code, Q code 1 gives Q = 2", "As RANGE."),
        ("PD", "in", "1 turns every current off", "As RANGE."),
        ("LP, BP", "out", "integrator nodes",
         "2 pF in every bench, part of the integrating capacitance (see Pin load). "
         + (f"Resistive load at least {show(load_int, 3)} MOhm to VREF. " if load_int else
            "No resistive load. ")
         + f"DC from VREF {offset_limit}."),
        ("HP, BS, AP", "out", "pool and follower outputs",
         "2 pF in every bench, and the pool bandwidth row holds 2.2 pF. "
         + (f"Resistive load at least {show(load_pool, 3)} MOhm to VREF. " if load_pool else "")
         + f"DC from VREF {offset_limit}."),
        ("VDD, VSS", "supply", "supply", f"{min(vdds)} to {max(vdds)} V."),
    ], widths=(12, 10, 28, 50))
    lines += heading("Operating conditions", "-")
    lines += paragraph(
        "The specification is judged at three corners. IBIAS follows the temperature of its",
        "corner, and VREF is half of its supply.")
    lines += simple_table(("corner", "process", "VDD", "temperature", "passives", "VREF", "IBIAS"),
                          corner_rows(context))
    return lines


def thd_clause(context):
    record = context.records.get("thd_amplitude")
    if record is None:
        return ("The amplitude at which LP THD reaches -40 dBc is not known, because the THD "
                "against amplitude record was not run.")
    found = []
    for number, letter in enumerate(RANGES):
        entries = record.where(source="transistors", corner="tt", range=number, fcode=7)
        amplitude, reached = largest_amplitude(entries)
        if amplitude is not None:
            found.append(f"{'' if reached else 'above '}{show(amplitude * 1e3)} mVpp in range "
                         f"{letter}")
    if not found:
        return ("The THD record holds no transistor run at tt and F = 7, so the amplitude at "
                "-40 dBc is not given.")
    return (f"LP THD reaches -40 dBc at {' and '.join(found)} at F = 7 and tt "
            f"(THD record, transistors).")


def largest_amplitude(entries):
    """Least over the input frequencies of the amplitude at the THD target."""
    by_frequency = {}
    for entry in entries:
        by_frequency.setdefault(entry["frequency_hz"], []).append(entry)
    best = (None, False)
    for group in by_frequency.values():
        amplitude, reached = thd_amplitude_at(group)
        if amplitude is not None and (best[0] is None or amplitude < best[0]):
            best = (amplitude, reached)
    return best


def codes_section(context):
    lines = heading("Codes", "-")
    lines += paragraph(
        "RANGE and F set f0. Nominal f0 is (F + 1) kHz in range A and 10 (F + 1) kHz in range B,",
        "because each step of F adds one unit of integrator segments at the same current",
        "density. The Q code sets the Q OTA's tail, so gm3 R1 = (Qc + 1)/4 and Q = 4/(Qc + 1),",
        "independent of F. The measured columns are LP f0 and Q at tt,",
        f"{context.codes_source}.")
    table = context.codes
    rows = []
    for code in CODES:
        cells = [str(code)]
        for letter in RANGES:
            measured = table.get(("tt", letter, "f", code))
            cells += [show((code + 1) * UNIT_HZ[letter]), show(measured.f0) if measured else ""]
        rows.append(cells)
    lines += simple_table(("F", "range A nominal (Hz)", "range A at tt (Hz)",
                           "range B nominal (Hz)", "range B at tt (Hz)"), rows)
    rows = []
    for code in CODES:
        cells = [str(code), show(4 / (code + 1)), show((code + 1) / 4),
                 show(context.figure(f"gm3r1.gm3r1_q{code}"))]
        for letter in RANGES:
            measured = table.get(("tt", letter, "q", code))
            cells.append(show(measured.q) if measured else "")
        rows.append(cells)
    lines += simple_table(("Q code", "nominal Q", "nominal gm3 R1", "gm3 R1 at tt",
                           "Q at tt, range A", "Q at tt, range B"), rows)
    high = [table[("tt", letter, "q", code)].q * (code + 1) / 4 - 1
            for letter in RANGES for code in CODES if ("tt", letter, "q", code) in table]
    lines += paragraph(
        "gm3 R1 comes from bench gm3r1 (range A, F = 4). Q is read from the LP response, so it",
        "also carries the small phase errors of the integrators.",
        f"At tt Q departs from nominal by {show(100 * min(high), 2)} % to"
        f" {show(100 * max(high), 2)} %. gm3 R1 falls short of (Qc + 1)/4 at the upper Q codes,"
        " so Q reads high there." if high else "")
    for kind, caption in (("f0_codes", "LP f0 against the F code at Q code 1, at each corner."),
                          ("q_codes", "Q against the Q code at F = 4, at each corner.")):
        if context.plots.get(kind):
            lines += figure_block(context.plots[kind],
                                  f"{caption} {context.codes_source.capitalize()}.")
    if not table:
        lines += paragraph("No code sweep was found in the run or the records, so the measured",
                           "columns and their plots are empty.")
    lines += sweep_record(context)
    return lines


def sweep_record(context):
    record = context.records.get("sweeps")
    if record is None:
        return paragraph("The sweep record was not run, so the codes are shown at the three",
                         "corners of the run alone.")
    rows = []
    groups = {}
    for entry in record.rows:
        groups.setdefault((entry["corner"], entry["range"]), []).append(entry)
    for (corner, number), entries in sorted(groups.items(),
                                            key=lambda item: (item[0][1], corner_rank(item[0][0]))):
        by_f = {entry["fcode"]: entry["f0_hz"] for entry in entries if entry["qcode"] == 1}
        span = by_f[7] / by_f[0] if 0 in by_f and 7 in by_f else None
        q_one = [entry["q"] for entry in entries if entry["qcode"] == 1]
        rows.append((corner, RANGES[number], len(entries), show(span),
                     f"{show(min(q_one))} to {show(max(q_one))}" if q_one else "",
                     show(max(entry["shape_db"] for entry in entries)),
                     show(max(abs(entry["ap_phase_err_deg"]) for entry in entries))))
    lines = paragraph(f"The sweep record ({record_words(context, 'sweeps')}) gives, over the codes",
                      "it holds:")
    lines += simple_table(("corner", "range", "codes", "span", "Q at Q code 1",
                           "worst shape (dB)", "worst AP phase (deg)"), rows)
    if record.failed:
        points = [f"{entry['corner']}, range {RANGES[entry['range']]}, F = {entry['fcode']}, "
                  f"Q code {entry['qcode']}" for entry in record.failed]
        lines += paragraph(f"The record could not measure {len(points)} point"
                           f"{'' if len(points) == 1 else 's'}, left out above:",
                           "; ".join(points) + ".")
    return lines


# The core's schematic gives each integrator node about 12.3 pF: C1 or C2, the 2 pF pin load,
# the pair gates and the wiring.
NODE_PF = 12.3
SOURCE_RESISTANCES_KOHM = (1, 10, 25, 50)


def corner_values(context, bench, name):
    values = {}
    for corner in context.runs["moivo"].corners:
        figures = run_figures(context.runs["moivo"].bench_folder(bench) / corner)
        if name in figures:
            values[corner] = figures[name]
    return values


def responses(context):
    lines = heading("Responses", "-")
    if not context.ac:
        lines += paragraph("The run holds no files of the ac bench at tt, so the responses are not",
                           "shown.")
        return lines
    source = context.runs["moivo"].sources.get("ac", "unknown")
    lines += paragraph(
        "The five outputs follow the ideal biquad with the measured f0 and Q. Every response is",
        "taken from the VIN pin, with a 10 kOhm source and 2 pF on every output. The plot is",
        f"bench ac at tt ({source}), at F = 4 and Q code 1 in both ranges.")
    if context.plots.get("responses"):
        lines += figure_block(context.plots["responses"],
                              "Magnitude of the five outputs and phase of AP, range A and B, at "
                              "tt.")
    rows = []
    for output in OUTPUTS:
        cells = [output.upper()]
        for letter in RANGES:
            values = corner_values(context, "ac", f"shape_{output}_{letter.lower()}_db")
            cells += [show(values.get("tt")), show(max(values.values())) if values else ""]
        rows.append(cells)
    lines += paragraph(
        "The shape error is the worst difference in dB between an output and the ideal response,",
        "from f0/10 to 4 f0, floored at -20 dB of the passband. Each case is swept at 50 points a",
        "decade and again at 500 points a decade around f0, where the error peaks; the error is",
        "read on 1000 points a decade and each peak is then refined between them:")
    lines += simple_table(("output", "range A, tt", "range A, worst corner", "range B, tt",
                           "range B, worst corner"), rows)
    lines += allpass(context)
    lines += impedance(context)
    lines += pin_load(context)
    return lines


def delay_at(sweep, frequency):
    delay = group_delay(sweep)
    return float(np.interp(np.log10(frequency), np.log10(sweep.frequency), delay))


def allpass(context):
    lines = heading("Allpass", "~")
    shape = {letter: context.figure(f"ac.shape_ap_{letter.lower()}_db") for letter in RANGES}
    phase = {letter: context.figure(f"ac.ap_phase_err_{letter.lower()}_deg") for letter in RANGES}
    delays = []
    for letter, entry in context.ac.items():
        sweep, figures = entry
        low = sweep.frequency[0]
        delays.append(f"{show(delay_at(sweep, low) * 1e6, 3)} us at {show(low)} Hz and "
                      f"{show(delay_at(sweep, figures.f0) * 1e6, 3)} us at f0 in range {letter}")
    lines += paragraph(
        "The AP pool forms 2 X - VIN. Its magnitude stays flat, within",
        f"{show(shape['A'], 2)} dB and {show(shape['B'], 2)} dB of the ideal in range A and B",
        "at tt, and its phase falls from 0 to -360 deg, through -180 deg at f0. At tt the phase",
        f"at f0 lies {show(phase['A'], 2)} deg and {show(phase['B'], 2)} deg from 180 deg in",
        "range A and B. The row allpass_highpass_phase judges it together with HP at every",
        "corner.",
        f"Group delay, from the AP phase of bench ac at tt, is {' and '.join(delays)}.",
        "It peaks near f0 and, for a given Q, scales with 1/f0.")
    record = context.records.get("group_delay")
    if record and context.plots.get("group_delay"):
        lines += figure_block(context.plots["group_delay"], "AP group delay from the group delay "
                              f"record ({record_words(context, 'group_delay')}).")
    else:
        lines += paragraph("The group delay record was not run, so only the figures of bench ac",
                           "above are given.")
    return lines


def impedance(context):
    lines = heading("Input impedance and source resistance", "~")
    r1 = context.figure("passives.r1_kohm")
    gm3_r1 = context.figure("gm3r1.gm3r1_q1")
    lines += paragraph(
        "VIN reaches X through R1, and the Q OTA sinks gm3 BP from X, so the input current is",
        "gm3 BP and the source sees R1/(gm3 R1 BP/VIN). At f0 BP/VIN equals Q = 1/(gm3 R1), so the",
        "input impedance is R1 there. Away from f0 BP falls and the impedance rises, as 1/f below",
        "f0 and as f above it. At DC no current flows, since X then sits at VIN.")
    if r1 is None or gm3_r1 is None or not context.ac:
        lines += paragraph("The table is left out, because the run has no R1 from bench passives,",
                           "no gm3 R1 from bench gm3r1 or no ac files at tt.")
    else:
        rows = {}
        for letter, (sweep, figures) in context.ac.items():
            for ratio, ohm in input_impedance(sweep, figures.f0, figures.q, gm3_r1, r1 * 1e3):
                rows.setdefault(ratio, [f"{ratio:g} f0"]).append(show(ohm / 1e3))
        lines += paragraph(
            f"The table takes BP from bench ac at tt, R1 = {show(r1)} kOhm from bench passives",
            f"(extracted layout) and gm3 R1 = {show(gm3_r1)} from bench gm3r1 at tt (range A, used",
            "for both ranges).")
        lines += simple_table(("frequency", "range A (kOhm)", "range B (kOhm)"),
                              list(rows.values()))
    r1_kohm = r1 or 250.0
    rows = []
    for source in SOURCE_RESISTANCES_KOHM:
        share = r1_kohm / (r1_kohm + source)
        rows.append((f"{source} kOhm", f"{show(100 * (share - 1), 2)} %",
                     f"{show(20 * math.log10(share), 2)} dB"))
    lines += paragraph(
        "A source resistance Rs adds to R1 inside the Q loop. Seen from the source, Q falls to",
        "Q R1/(R1 + Rs) and the AP magnitude dips at f0 to R1/(R1 + Rs), while the responses from",
        "the VIN pin do not change. The benches drive VIN through 10 kOhm and take every",
        "response from the pin, so the rows do not contain this error. The host should drive VIN",
        "from well under R1 or count the error:")
    lines += simple_table(("Rs", "Q error", "AP at f0"), rows)
    return lines


def pin_load(context):
    lines = heading("Pin load", "~")
    c1 = context.figure("passives.c1_pf")
    c2 = context.figure("passives.c2_pf")
    extracted = (f"C1 and C2 read {show(c1)} pF and {show(c2)} pF from their extracted layout at "
                 "tt, and the " if c1 and c2 else "The ")
    more = 1.0
    down = math.sqrt(NODE_PF / (NODE_PF + more))
    lines += paragraph(
        "LP and BP are the integrator nodes, so their load is part of the integrating",
        f"capacitance. {extracted}2 pF pin load of the benches adds to them. With the gates",
        f"and the wiring each node carries about {NODE_PF} pF. f0 goes as 1/sqrt(C_BP C_LP) and Q",
        "as sqrt(C_BP/C_LP), so a pin load other than 2 pF moves both. For example, 1 pF more on",
        f"LP lowers f0 by {show(100 * (1 - down), 2)} % and Q by {show(100 * (1 - down), 2)} %,",
        "and 1 pF more on BP lowers f0 by the same and raises Q by",
        f"{show(100 * (1 / down - 1), 2)} %.",
        "A resistive load on LP or BP adds loss to the integrator and lowers Q, so LP and BP",
        "should drive a buffer's gate or a load no heavier than the one in Host interface.")
    bandwidth = context.row("pool_bandwidth")
    worst = min(bandwidth.corners.values()) if bandwidth and bandwidth.corners else None
    lines += paragraph(
        "HP, BS and AP come from the pool adders and the BS follower. The row pool_bandwidth",
        "holds their closed-loop pole above 1.04 MHz, 13 times the top of range B, with 2.2 pF",
        f"(worst ratio {show(worst)} over the corners). A larger load lowers that pole and costs",
        "shape at the top codes of range B first.")
    return lines


def record_words(context, name):
    record = context.records.get(name)
    return record_words_of(record) if record else "not run"


def record_words_of(record):
    revision = record_revision(record.path)
    at = f", last changed at revision {revision}" if revision else ""
    return f"{record.path.name}{at}"


def noise_distortion(context):
    lines = heading("Noise and distortion", "-")
    noise = context.row("noise_lp")
    if noise and noise.corners:
        lines += paragraph(
            f"LP output noise from 10 Hz to 1 MHz is {show(noise.corners.get('tt'))} uV at tt and",
            f"at most {show(max(noise.corners.values()))} uV over the corners, at range A, F = 4",
            f"and Q code 1 (row noise_lp, {noise.source}, limit {limit_text(noise.spec)}).")
    if context.plots.get("noise"):
        lines += figure_block(context.plots["noise"],
                              f"LP output noise density ({record_words(context, 'noise')}).")
    else:
        lines += paragraph("The noise density record was not run, so no density is plotted.")
    top = context.records.get("noise_top")
    if top:
        rows = [(entry["corner"], RANGES[entry["range"]], entry["fcode"],
                 show(entry["lp_noise_uv"]))
                for entry in sorted(top.rows, key=lambda entry: (entry["range"], entry["fcode"],
                                                                  corner_rank(entry["corner"])))]
        lines += paragraph("Integrated LP noise by F code, from the record of noise at the top",
                           f"codes ({record_words(context, 'noise_top')}):")
        lines += simple_table(("corner", "range", "F", "LP noise (uV)"), rows)
    else:
        lines += paragraph("The record of integrated noise at the top codes was not run.")
    thd_a, thd_b = context.row("thd_a"), context.row("thd_b")
    if thd_a and thd_b and thd_a.corners and thd_b.corners:
        lines += paragraph(
            "LP THD with 100 mVpp at f0/4 (F = 4, Q code 1) is",
            f"{show(thd_a.corners.get('tt'), 3)} dBc in range A and",
            f"{show(thd_b.corners.get('tt'), 3)} dBc in range B at tt, and at worst",
            f"{show(max(thd_a.corners.values()), 3)} and",
            f"{show(max(thd_b.corners.values()), 3)} dBc",
            f"over the corners (rows thd_a and thd_b, {thd_a.source}).")
    if context.plots.get("thd"):
        lines += figure_block(context.plots["thd"],
                              "LP THD at F = 4 against input amplitude at f0/4 (left) and against "
                              "frequency at 100 mVpp (right), model dashed and transistors solid "
                              f"({record_words(context, 'thd_amplitude')}).")
    else:
        lines += paragraph("The THD against amplitude record was not run, so the largest",
                           "amplitude at -40 dBc is not known.")
    return lines


def supply_section(context):
    lines = heading("Supply current", "-")
    every = context.row("supply_every_corner")
    range_a = context.row("supply_a_top_stretch")
    down = context.row("pd_current")
    sentences = []
    if every and every.corners:
        sentences.append(
            f"At range B, F = 7 and Q code 7, the codes that draw most, VDD current is "
            f"{show(every.corners.get('tt'))} uA at tt and {show(max(every.corners.values()))} uA "
            f"at worst (row supply_every_corner, {limit_text(every.spec)}).")
    if range_a and range_a.corners:
        sentences.append(
            f"Range A at F = 7 draws {show(range_a.corners.get('tt'))} uA at tt against a stretch "
            "goal of 2 uA, because the pools run at one bias in both ranges.")
    if down and down.corners:
        sentences.append(
            "In the power-down steady state (PD = 1) the host supplies "
            f"{show(down.corners.get('tt'))} nA at tt and {show(max(down.corners.values()))} nA "
            "at worst on VDD, VREF and VIN together, besides the IBIAS current that it sinks "
            f"(row pd_current, {limit_text(down.spec)}).")
    lines += paragraph(*sentences)
    if context.plots.get("supply"):
        lines += figure_block(context.plots["supply"], "VDD current against the codes "
                              f"({record_words(context, settled_supply(context)[0])}).")
    else:
        lines += paragraph("The record of supply current against the codes was not run, so only",
                           "the rows above are given.")
    return lines


def settled_supply(context):
    """The supply record at the operating point where it exists, since range A wakes slowly."""
    for key in ("supply_codes_op", "supply_codes"):
        if key in context.records:
            return key, context.records[key]
    return None, None


def figure_of_merit(context, letter, basis="quarter"):
    number = RANGES.index(letter)
    result = {"missing": [], "notes": []}
    vdd = context.corner("tt")["vdd"]

    supply = settled_supply(context)[1]
    entries = supply.where(corner="tt", range=number, fcode=7) if supply else []
    entries.sort(key=lambda entry: (entry["qcode"] != 1, entry["qcode"]))
    if entries:
        result["current"] = entries[0]["idd_ua"]
        result["notes"].append(f"supply current from the supply record at Q code "
                               f"{entries[0]['qcode']}")
    else:
        figure = f"supply.idd_{letter.lower()}_top_ua"
        current = context.figure(figure)
        if current is None:
            result["missing"].append("supply current")
        else:
            result["current"] = current
            result["notes"].append("supply current from bench supply at Q code 7, which draws "
                                   "the most")
    if "current" in result:
        result["power"] = vdd * result["current"]

    measured = context.codes.get(("tt", letter, "f", 7))
    result["f0"] = measured.f0 if measured else 8 * UNIT_HZ[letter]
    if not measured:
        result["notes"].append("nominal f0, since no code sweep was found")

    if basis == "rated":
        vin = corner_values(context, "rated_a", "rated_vin_mvpp")
        row = context.row("rated_bp_thd")
        if not vin or row is None or row.status != "met":
            result["missing"].append("a rated input at f0 held by row rated_bp_thd")
        else:
            result["amplitude"], result["reached"] = min(vin.values()) * 1e-3, True
    else:
        record = context.records.get("thd_amplitude")
        if record is None:
            result["missing"].append("thd_amplitude.csv")
        else:
            amplitude, reached = largest_amplitude(
                record.where(source="transistors", corner="tt", range=number, fcode=7))
            if amplitude is None:
                result["missing"].append("a transistor THD run at tt, F = 7 that stays under "
                                         "-40 dBc")
            else:
                result["amplitude"], result["reached"] = amplitude, reached

    noise = context.records.get("noise_top")
    entries = noise.where(corner="tt", range=number, fcode=7) if noise else []
    if noise is None:
        result["missing"].append("noise_top.csv")
    elif not entries:
        result["missing"].append("integrated noise at tt, F = 7")
    else:
        result["noise"] = entries[0]["lp_noise_uv"]

    if not result["missing"]:
        rms = result["amplitude"] / (2 * math.sqrt(2))
        ratio = rms / (result["noise"] * 1e-6)
        result["dr_db"] = 20 * math.log10(ratio)
        result["fom"] = result["power"] * 1e-6 / (2 * result["f0"] * ratio)
    return result


def merit_section(context):
    lines = heading("Dynamic range and figure of merit", "-")
    lines += paragraph(
        "The figure of merit is the power over 2 f0 times the dynamic range, at the top code",
        "(F = 7, Q code 1) of each range at tt. Power is VDD times the supply current, and f0 is",
        "the measured LP f0 at F = 7. The dynamic range is the rms of the largest input over the",
        "integrated LP noise from the record of noise at the top codes. We give it for two",
        "inputs. The -40 dBc input at f0/4 is the largest input at which LP THD stays at",
        "-40 dBc at f0/4, from the THD against amplitude record (transistors, F = 7). The rated",
        "input at f0 is the input of Input range and output swing, at which LP and BP THD stay",
        "at -40 dBc at f0 at every corner (bench rated_a, range A, F = 4, Q code 1). It is",
        "taken for both ranges and for F = 7, which the design notes (Rated input at f0 set by",
        "the range-A offsets at fast_hot) show to hold. The rated input is the one that holds at",
        "every frequency, and it gives the lower dynamic range.")
    rows, notes = [], {}
    for basis, words in (("quarter", "-40 dBc input at f0/4"), ("rated", "rated input at f0")):
        for letter in RANGES:
            result = figure_of_merit(context, letter, basis)
            if result["missing"]:
                rows.append((letter, words, show(result["f0"]), show(result.get("power")), "",
                             "", "", "not computed"))
                missing = " and ".join(result["missing"])
                notes.setdefault(("is not computed", f"with the {words}, because {missing} "
                                 f"{'is' if len(result['missing']) == 1 else 'are'} missing."),
                                 []).append(letter)
            else:
                bound = "" if result["reached"] else "over "
                rows.append((letter, words, show(result["f0"]), show(result["power"]),
                             f"{bound}{show(result['amplitude'] * 1e3)}", show(result["noise"]),
                             f"{bound}{show(result['dr_db'], 3)}",
                             f"{'under ' if bound else ''}{show(result['fom'] * 1e15)}"))
            if result["notes"] and basis == "quarter":
                notes.setdefault(("takes", f"the {', the '.join(result['notes'])}."),
                                 []).append(letter)
    lines += simple_table(("range", "input", "f0 (Hz)", "power (uW)", "input (mVpp)",
                           "LP noise (uV)", "DR (dB)", "FOM (fJ)"), rows)
    sentences = []
    for (verb, text), letters in notes.items():
        if len(letters) < len(RANGES):
            sentences.append(f"Range {letters[0]} {verb} {text}")
        elif verb == "takes":
            sentences.append(f"Both ranges take {text}")
        else:
            sentences.append(f"It {verb} in either range, {text}")
    lines += paragraph(*sentences)
    return lines


# rated input and output swing

RATED_QCODES = (0, 1, 7)
RATED_LINES = {0: ":", 1: "-", 7: "--"}
# extended from both inputs, at least the larger input, at most the smaller (measure.thd)
RATED_MARKERS = {0: "o", 2: "^", 3: "v"}


def plot_rated(record, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.0), sharey=True)
    for axis, output in zip(axes, ("lp", "bp")):
        groups = {}
        for entry in record.rows:
            groups.setdefault((entry["corner"], entry["qcode"]), []).append(entry)
        for index, ((corner, qcode), entries) in enumerate(
                sorted(groups.items(), key=lambda item: (corner_rank(item[0][0]), item[0][1]))):
            entries.sort(key=lambda entry: entry["ratio"])
            ratios = [entry["ratio"] for entry in entries]
            rated = [entry[f"{output}_rated_vpp"] * 1e3 for entry in entries]
            axis.plot(ratios, rated, color=colour(corner, index),
                      linestyle=RATED_LINES.get(qcode, "-."), linewidth=1,
                      label=f"{corner}, Q code {qcode}")
            for found, marker in RATED_MARKERS.items():
                marked = [(ratio, value) for ratio, value, entry in zip(ratios, rated, entries)
                          if entry[f"{output}_found"] == found]
                if marked:
                    axis.plot(*zip(*marked), linestyle="none", marker=marker, markersize=3,
                              markerfacecolor="none", color=colour(corner, index))
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_xlabel("input frequency over f0")
        axis.set_title(f"{output.upper()} THD at -40 dBc", fontsize=8)
        axis.grid(linewidth=0.3, which="both")
    axes[0].set_ylabel("input (mVpp)")
    axes[0].legend(fontsize=5.5)
    return save(figure, path)


def rated_record_rows(record):
    """Per Q code: least rated LP and BP input over frequency and corners, where it falls, and
    the largest output swing at the rated input."""
    rows = []
    for qcode in sorted({entry["qcode"] for entry in record.rows}):
        entries = record.where(qcode=qcode)
        cells = [str(qcode), show(4 / (qcode + 1), 3)]
        for output in ("lp", "bp"):
            least = min(entries, key=lambda entry: entry[f"{output}_rated_vpp"])
            cells += [show(least[f"{output}_rated_vpp"] * 1e3, 3),
                      f"{least['ratio']:g} f0, {least['corner']}",
                      show(max(entry[f"{output}_swing_vpp"] for entry in entries) * 1e3, 3)]
        rows.append(cells)
    return rows


def rated_section(context):
    lines = heading("Input range and output swing", "-")
    lines += paragraph(
        "LP and BP are the integrator nodes, and each integrator's input swings with them: BP",
        "itself for the second integrator, X - LP for the first. A simple OTA in weak inversion",
        "is linear only over a few tens of mV at its input, so the input that the filter takes",
        "is set by those nodes, not by the supply. At f0 both LP and BP are Q times the input,",
        "so the input range is least at f0 and falls as Q rises. We rate the input as the",
        "amplitude at VIN at which THD of LP or BP reaches -40 dBc.")
    row = context.row("rated_bp_thd")
    source = corner_values(context, "rated_a", "rated_source_mvpp")
    vin = corner_values(context, "rated_a", "rated_vin_mvpp")
    if row and row.corners and source and vin:
        lines += paragraph(
            f"The rated input at f0 is {show(max(source.values()), 3)} mVpp at Q code 1 (range A,",
            f"F = 4), driven through the benches' 10 kOhm, which leaves {show(min(vin.values()), 3)}",
            f"to {show(max(vin.values()), 3)} mVpp at the VIN pin. Bench rated_a drives it at the",
            "measured f0 at every corner, and the rows rated_bp_thd and rated_lp_thd hold BP and",
            f"LP THD there at {limit_text(row.spec)} ({row.status}, {row.source}). Every output",
            "of the same run is given below. Amplitudes are the fundamental's peak.")
        figures = {corner: run_figures(context.runs["moivo"].bench_folder("rated_a") / corner)
                   for corner in context.runs["moivo"].corners}
        corners = [corner for corner in context.runs["moivo"].corners if figures[corner]]
        table = []
        for output in ("lp", "bp", "hp", "ap"):
            table.append([f"{output.upper()} THD (dBc)"] + [
                show(figures[corner].get(f"{output}_rated_thd_dbc"), 3) for corner in corners])
            table.append([f"{output.upper()} amplitude (mV)"] + [
                show(figures[corner].get(f"{output}_rated_mv"), 3) for corner in corners])
        table.append(["BS notch below VIN (dB)"] + [
            show(figures[corner].get("bs_notch_db"), 3) for corner in corners])
        lines += simple_table(["at the rated input, f0"] + corners, table)
        lines += paragraph(
            "AP is rated apart. At f0 the harmonics of BP reach X through gm3 R1 and AP doubles",
            "them, while AP's fundamental is only the input, so AP THD sits about 6 dB over BP's",
            "where the integrators dominate. The design notes (Allpass distortion at f0) give",
            "6 mVpp as AP's rated input at f0, from a run of bench rated_a at fast_hot outside",
            "sign-off, and record that range B and F = 7 hold the rating of LP and BP.")
    else:
        lines += paragraph("The run holds no figures of bench rated_a, so the rated input at f0 is",
                           "not given.")

    record = context.records.get("rated_inputs")
    if record is None:
        lines += paragraph("The rated-input record was not run, so the input range away from f0",
                           "is not known.")
        return lines
    lines += paragraph(
        "Away from f0 the rated input rises. The rated-input record",
        f"({record_words(context, 'rated_inputs')}) drives VIN at two amplitudes at each point,",
        "sized from the ideal biquad so that the larger integrator input peaks at 8 mV and",
        "64 mV (at most 200 and 500 mVpp), and takes",
        "the -40 dBc input by interpolation on a log scale. Where both amplitudes fall on one",
        "side of -40 dBc, the curve is extended with its own slope (one to two dB per dB), and",
        "the plot marks the point with an open circle. Where THD does not rise with the input",
        "there, the point is the larger input (a triangle up, the rated input is at least that)",
        "or the smaller one (a triangle down, at most that). The table gives the least rated input of",
        "LP and BP for each Q code over the frequencies and corners, where it falls, and the",
        "largest output amplitude at the rated input. Note that the output swing is largest",
        "well below f0 for LP and near f0 for BP.")
    lines += simple_table(("Q code", "Q", "LP least (mVpp)", "at", "LP swing (mVpp)",
                           "BP least (mVpp)", "at", "BP swing (mVpp)"),
                          rated_record_rows(record))
    if context.plots.get("rated"):
        lines += figure_block(context.plots["rated"],
                              "Input at which LP (left) and BP (right) THD reach -40 dBc, range A, "
                              "F = 4, against frequency, at Q codes 0 (dotted), 1 (solid) and 7 "
                              f"(dashed) ({record_words(context, 'rated_inputs')}).")
    lines += paragraph(
        "HP, BS and AP are formed from X, LP and VIN, so their distortion follows that of the",
        "integrators. They were judged only at f0 at the rated input (bench rated_a above).")
    return lines


# host interface

HOST_FIGURES = [
    ("VIN DC below VREF, outputs within 5 mV (mV)", "host_dc", "vin_dc_low_mv"),
    ("VIN DC above VREF, outputs within 5 mV (mV)", "host_dc", "vin_dc_high_mv"),
    ("f0 shift, VIN DC at VREF -+ {vin_dc_mv} mV (%)", "host_ac",
     ("vin_low_f0_shift_pct", "vin_high_f0_shift_pct")),
    ("Q shift, VIN DC at VREF -+ {vin_dc_mv} mV (%)", "host_ac",
     ("vin_low_q_shift_pct", "vin_high_q_shift_pct")),
    ("f0 shift, VREF through {rvref_kohm} kOhm (%)", "host_ac", "vref_f0_shift_pct"),
    ("Q shift, VREF through {rvref_kohm} kOhm (%)", "host_ac", "vref_q_shift_pct"),
    ("shape error, VREF through {rvref_kohm} kOhm (dB)", "host_ac", "vref_shape_db"),
    ("IBIAS pin at 80 / 100 / 120 % of IBIAS (V)", "host_dc",
     ("ibias_pin_low_v", "ibias_pin_v", "ibias_pin_high_v")),
    ("f0 sensitivity to IBIAS, d ln f0 / d ln IBIAS", "host_ac", "ibias_sensitivity"),
    ("f0 shift, IBIAS at 80 % (%)", "host_ac", "ibias_low_f0_shift_a_pct"),
    ("f0 shift, IBIAS a flat 100 nA in place of PTAT (%)", "host_ac", "ibias_flat_f0_shift_a_pct"),
    ("Q shift, IBIAS at 80 % / 120 % / flat (%)", "host_ac",
     ("ibias_low_q_shift_a_pct", "ibias_high_q_shift_a_pct", "ibias_flat_q_shift_a_pct")),
    ("code-pin threshold, least / greatest (% of VDD)", "host_dc",
     ("code_threshold_min_pct", "code_threshold_max_pct")),
    ("code-pin capacitance, greatest (fF)", "host_dc", "code_cin_max_ff"),
    ("worst output DC from VREF at VIN = VREF, range A / B (mV)", "host_dc",
     ("dc_offset_a_mv", "dc_offset_b_mv")),
    ("f0 shift, loads {rload_int_mohm} MOhm on LP, BP and {rload_pool_mohm} MOhm on HP, BS, AP "
     "(%)", "host_ac", "load_f0_shift_pct"),
    ("Q shift, the same loads (%)", "host_ac", "load_q_shift_pct"),
    ("shape error, the same loads (dB)", "host_ac", "load_shape_db"),
]
PSRR_POINTS = (("100hz", "100 Hz"), ("f0", "f0"), ("10f0", "10 f0"))


def row_on_figure(context, bench, name):
    for rows in context.rows.values():
        for row in rows.values():
            if row.spec.figure == f"{bench}.{name}" and not row.spec.stretch:
                return row
    return None


def host_section(context):
    lines = heading("Host interface", "-")
    corners = context.runs["moivo"].corners
    figures = {bench: {corner: run_figures(context.runs["moivo"].bench_folder(bench) / corner)
                       for corner in corners} for bench in ("host_dc", "host_ac")}
    if not any(figures["host_ac"][corner] or figures["host_dc"][corner] for corner in corners):
        lines += paragraph("The run holds no figures of benches host_dc and host_ac, so the host",
                           "interface is not characterised.")
        return lines
    conditions = figures["host_ac"].get("tt") or {}
    words = {key: show(conditions.get(key), 3) or "?" for key in
             ("vin_dc_mv", "rvref_kohm", "rload_int_mohm", "rload_pool_mohm")}
    lines += paragraph(
        "These figures tell the host what the filter needs from it. They come from benches",
        "host_dc (operating points and DC sweeps) and host_ac (AC runs) of the same run, at",
        "range A, F = 4 and Q code 1, and also range B where the AC figures are the worse of the",
        "two ranges. Each bench changes one condition at a time from the fixture of every bench.",
        "Shifts are taken against the same bench's run at the fixture's own conditions, and",
        "the row column names the row that holds a bound.")
    table = []
    for label, bench, names in HOST_FIGURES:
        names = (names,) if isinstance(names, str) else names
        cells = [label.format(**words)]
        for corner in corners:
            values = [figures[bench][corner].get(name) for name in names]
            cells.append(" / ".join(show(value, 3) for value in values)
                         if any(value is not None for value in values) else "")
        rows = [row_on_figure(context, bench, name) for name in names]
        cells.append(", ".join(f"{row.spec.name} ({limit_text(row.spec)})"
                               for row in rows if row) or "none")
        table.append(cells)
    lines += list_table(["figure"] + corners + ["row"], table,
                        widths=(40,) + (12,) * len(corners) + (24,))
    lines += paragraph(
        "The code pins drive the gates of the DAC's input inverters and the power-down inverters",
        "of the constant-gm cell and the pools. The thresholds are those of the DAC's inverters,",
        "and the rows hold them between 30 % and 70 % of VDD, so a level under 30 % of VDD reads",
        "as 0 and one over 70 % as 1. IBIAS sits on the DAC's PMOS diode, so the pin voltage",
        "is VDD less its Vsg, and the host's sink must work down to the least value of the table.",
        "A flat bias in place of a PTAT one moves f0 with the ratio of the two currents, up at",
        "0 C and down at 70 C, while Q stays on R2/R1. A resistive load of an",
        "integrator node adds loss and lowers Q, and a pool output loses gain into a load, so",
        "loads should be at least those of the table, tied to VREF.")

    lines += paragraph(
        "Supply rejection is taken from VDD to each output with VIN and VREF held by their own",
        "sources, in dB, as the worse of range A and range B. A host whose VREF follows VDD/2",
        "adds that share to the outputs as well.")
    table = []
    for output in ("lp", "bp", "hp"):
        for point, words_point in PSRR_POINTS:
            cells = [f"{output.upper()} at {words_point}"]
            for corner in corners:
                values = [figures["host_ac"][corner].get(f"psrr_{output}_{point}_{letter}_db")
                          for letter in ("a", "b")]
                cells.append(" / ".join(show(value, 3) for value in values)
                             if all(value is not None for value in values) else "")
            table.append(cells)
    lines += simple_table(["PSRR, range A / B (dB)"] + corners, table)
    return lines


def open_items(context):
    """Every row of signoff/pending with its reason, then the rows missed without one."""
    lines = heading("Open items", "~")
    if not context.pending:
        return lines + paragraph("signoff/pending holds no open item.")
    lines += paragraph("Each item of signoff/pending is given here with the reason it gives.")
    for key, reason in context.pending.items():
        parts = key.split(":")
        row = context.row(parts[-1]) if len(parts) == 3 and parts[1] == "spec" else None
        status = f" ({row.status})" if row else ""
        lines += paragraph(f"``{parts[-1]}``{status}: {reason}")
    unlisted = [row for rows in context.rows.values() for row in rows.values()
                if row.status in ("missed", "not run")
                and f"{row.config}:spec:{row.spec.name}" not in context.pending]
    for row in unlisted:
        lines += paragraph(f"``{row.spec.name}`` ({row.status}) has no item in signoff/pending.")
    return lines


def spec_table(context, config):
    rows = []
    for name, row in context.folded[config].items():
        spec = row.spec
        tt_only = spec.corners is not None and len(spec.corners) == 1
        corners = row.corners
        values = list(corners.values())
        least = show_row(row, min(values)) if values and not tt_only else ""
        greatest = show_row(row, max(values)) if values and not tt_only else ""
        if not corners and row.samples:
            least, greatest = show_row(row, min(row.samples)), show_row(row, max(row.samples))
        rows.append((f"``{name}``", spec.about, limit_text(spec), least,
                     show_row(row, corners.get("tt")), greatest, mismatch_text(row),
                     row.source or "not known", combined_status(row)))
    return list_table(("row", "condition", "limit", "least", "tt", "greatest",
                       "3 sigma over mismatch", "source", "status"), rows,
                      widths=(12, 34, 10, 7, 7, 7, 12, 9, 9))


def specification(context):
    lines = heading("Specification", "-")
    lines += paragraph(
        "Each row gives its limit, the least, typical (tt) and greatest value over the corners,",
        "and the spread over mismatch where the specification has a mismatch row. A row that",
        "repeats another over mismatch samples is shown in that row's mismatch column, with the",
        "mean and 3 sigma of its samples and the number of samples, and its status follows the",
        "main row's. Values are in the unit of the limit.")
    lines += heading("Whole filter", "~")
    lines += paragraph(f"From the {context.run_name('moivo')}.")
    lines += spec_table(context, "moivo")
    lines += heading("Core alone", "~")
    lines += paragraph(f"From the {context.run_name('moivo_core')}.")
    lines += spec_table(context, "moivo_core")
    lines += mismatch_record(context)
    tt_rows = [row for rows in context.folded.values() for row in rows.values()
               if row.spec.corners is not None and len(row.spec.corners) == 1]
    if tt_rows:
        lines += paragraph("These rows hold at tt only:")
        for row in tt_rows:
            lines += [f"- ``{row.spec.name}``: {row.spec.reason or 'no reason given'}."]
        lines += [""]
    lines += open_items(context)
    return lines


def mismatch_record(context):
    record = context.records.get("mismatch")
    lines = heading("Mismatch record", "~")
    if record is None:
        return lines + paragraph("The mismatch record was not run, so the mismatch column above",
                                 "rests on the sign-off run alone.")
    rows = []
    for column, name in MISMATCH_ROWS.items():
        values = np.array([entry[column] for entry in record.rows])
        low, high, count = sigma_bounds(values)
        row = context.row(name)
        rows.append((column, count, show(values.mean()), show(values.std(ddof=1)),
                     f"{show(low)} to {show(high)}", limit_text(row.spec) if row else ""))
    lines += paragraph(f"The mismatch record ({record_words(context, 'mismatch')}) holds f0, Q and",
                       "the shape error of each sample at both middle codes. Sigma is taken with",
                       "n - 1:")
    lines += simple_table(("figure", "samples", "mean", "sigma", "mean and 3 sigma", "limit"), rows)
    return lines


MODEL_FIGURES = (
    ("LP f0 range A, model (Hz)", "f0_model_a_hz"),
    ("LP f0 range A, transistors (Hz)", "f0_transistors_a_hz"),
    ("LP f0 range B, model (Hz)", "f0_model_b_hz"),
    ("LP f0 range B, transistors (Hz)", "f0_transistors_b_hz"),
    ("f0 error, worst of both ranges (%)", "f0_err_pct"),
    ("Q range A, model", "q_model_a"),
    ("Q range A, transistors", "q_transistors_a"),
    ("Q range B, model", "q_model_b"),
    ("Q range B, transistors", "q_transistors_b"),
    ("shape error, model (dB)", "shape_model_db"),
    ("shape error, transistors (dB)", "shape_transistors_db"),
    ("largest magnitude difference, range A (dB)", "response_diff_a_db"),
    ("largest magnitude difference, range B (dB)", "response_diff_b_db"),
    ("LP THD range A, model (dBc)", "thd_model_a_dbc"),
    ("LP THD range B, model (dBc)", "thd_model_b_dbc"),
)


def model_section(context):
    lines = heading("Behavioural model", "-")
    row = context.row("model_f0")
    if not context.model:
        reason = row.reason if row else "the run has no model bench"
        lines += paragraph(
            "The Verilog-A model was not run in this sign-off run, so no figure of this datasheet",
            f"comes from the model. Reason: {reason}")
        return lines
    corners = [corner for corner in context.runs["moivo"].corners if corner in context.model]
    lines += paragraph(
        "The command bench model fits the Verilog-A model at each corner from block runs of the",
        "extracted core, the DAC, the constant-gm cell and the pools, then runs the model's filter and",
        "the transistors' through the same AC bench. The row model_f0 judges the worst f0 error of",
        "both middle codes. The model's THD comes from the bench itself and the transistors' from the",
        "rows thd_a and thd_b of the same run. The model's only nonlinearity is the tanh of each pair,",
        "so its THD reads low, and the transistor figures are the ones to use.")
    thd = {letter: context.row(f"thd_{letter}") for letter in "ab"}
    rows = []
    for label, name in MODEL_FIGURES:
        rows.append([label] + [show(context.model[corner].get(name)) for corner in corners])
    for letter in "ab":
        row = thd[letter]
        rows.append([f"LP THD range {letter.upper()}, transistors (dBc)"]
                    + [show(row.corners.get(corner)) if row else "" for corner in corners])
    lines += simple_table(["figure"] + corners, rows)
    return lines


def layout_section(context):
    lines = heading("Layout and area", "-")
    if context.plots.get("layout"):
        lines += figure_block(context.plots["layout"], "moivo_cap, moivo_res, moivo_qbias, "
                              "moivo_int and moivo_core, left to right.")
    area = context.area
    if not area.get("core"):
        lines += paragraph(f"The area is not given, because {area.get('why')}.")
        return lines
    width, height = area["core"]
    same = {True: ", the same GDS that the run simulated",
            False: ", which is not the GDS that the run simulated",
            None: ""}[area.get("same_gds")]
    lines += paragraph(
        f"The drawn core (moivo_core) is {show(width)} um by {show(height)} um, or",
        f"{show(width * height / 1e6, 3)} mm^2, from the bounding box of {area['gds'].name}{same}.")
    if "rest_total" in area:
        rows = [(name, show(device), show(area["factor"] * device))
                for name, device in area["rest"].items()]
        rows.append(("all outside the core", show(sum(area["rest"].values())),
                     show(area["rest_total"])))
        lines += paragraph(
            "The DAC, the constant-gm cell, the pools and the BS follower are not drawn yet. Their",
            "area is an estimate from the devices in the circuits of ip/. Each transistor counts",
            "its fingers with one contacted source or drain strip",
            f"({SOURCE_DRAIN_UM} um) each, and",
            "each MIM capacitor its plate. We scale that device area by the factor that the drawn",
            f"core shows: its bounding box less the capacitor and resistor arrays",
            f"({show(width * height - area['passives'])} um^2) over the device area of its",
            f"transistors ({show(area['core_mos'])} um^2), which gives {show(area['factor'], 3)}.",
            "The factor covers wells, rings, spacing and wiring.")
        lines += simple_table(("block (estimate)", "device area (um^2)", "estimated area (um^2)"),
                              rows)
        total = width * height + area["rest_total"]
        lines += paragraph(
            f"The whole IP is then about {show(total / 1e6, 3)} mm^2 (an estimate), of which",
            f"{show(100 * width * height / total, 3)} % is the drawn core.")
    else:
        lines += paragraph(f"The area outside the core is not estimated, because {area['why']}.")
    lines += kit_rules_section(context)
    return lines


def kit_rules_section(context):
    lines = heading("Kit rules on the core", "~")
    figures = context.rules
    if not figures:
        lines += paragraph(f"The kit-rule figures are not given, because {context.rules_why}.")
        return lines
    lines += paragraph(
        "scripts/kit_rules.py measures two rules of the kit on the core's GDS that the sign-off",
        "DRC does not cover in full. LU.b asks every N+ area outside a well to lie within the rule",
        "of a substrate tie, and the metal rules ask for a wider space beside wide lines. A space",
        "of inf means that no line on that layer is wide enough for the rule to apply.")
    rows = [("LU.b", f"{figures.get('LU.b_distance_um'):g} um to the farthest of "
                     f"{int(figures.get('LU.b_nplus_areas', 0))} N+ areas",
             f"{figures.get('LU.b_rule_um'):g} um",
             "met" if figures.get("LU.b_distance_um", math.inf) <= figures.get("LU.b_rule_um", 0)
             else "violated")]
    for key in sorted(figures):
        if key.endswith("_space_um"):
            name = key[:-len("_space_um")]
            space, rule = figures[key], figures.get(f"{name}_rule_um")
            rows.append((name, "inf" if math.isinf(space) else f"{space:g} um",
                         f"{rule:g} um" if rule is not None else "",
                         "met" if rule is None or space >= rule else "violated"))
    lines += simple_table(("rule", "least figure on moivo_core", "rule", "result"), rows)
    return lines


def records_section(context):
    lines = heading("Records of long runs", "-")
    lines += paragraph(
        "Long sweeps run outside sign-off and leave records in doc/records/. The document Long",
        "records gives each one's make target, the revision it ran on and its netlist, which is the",
        "extracted core with the rest on the schematic, except the model rows of THD against",
        "amplitude. A record that is missing was not run, and the datasheet gives none of its",
        "figures. The last column is the commit that last changed the CSV file.")
    rows = []
    for name in RECORDS:
        record = context.records.get(name)
        if record is None:
            rows.append((f"{name}.csv", "not run", "", ""))
        else:
            corners = sorted({entry["corner"] for entry in record.rows if "corner" in entry},
                             key=corner_rank)
            status = f"{len(record.rows)} rows"
            if record.failed:
                status += f", {len(record.failed)} failed"
            rows.append((f"{name}.csv", status,
                         ", ".join(corners) if corners else "tt",
                         record_revision(record.path) or "not committed"))
    lines += simple_table(("record", "status", "corners", "committed at"), rows)
    return lines


def datasheet(context):
    lines = [f".. Written by {GENERATOR} from a signoff run. Edit the generator, not this file.",
             ""]
    lines += intro(context)
    lines += pins(context)
    lines += codes_section(context)
    lines += responses(context)
    lines += noise_distortion(context)
    lines += rated_section(context)
    lines += host_section(context)
    lines += supply_section(context)
    lines += merit_section(context)
    lines += specification(context)
    lines += model_section(context)
    lines += layout_section(context)
    lines += records_section(context)
    while lines and not lines[-1]:
        lines.pop()
    return "\n".join(lines) + "\n"


# README

README_LINES = [
    ("LP f0, range A / B, F = 4 (Hz)", ("f0_mid_a", "f0_mid_b")),
    ("LP f0 over mismatch, 3 sigma, range A / B (Hz)", ("f0_mid_a_mismatch", "f0_mid_b_mismatch")),
    ("span, range A / B", ("span_a", "span_b")),
    ("monotonic in F, range A / B", ("monotonic_a", "monotonic_b")),
    ("monotonic in F in every mismatch sample, range A / B",
     ("monotonic_a_mismatch", "monotonic_b_mismatch")),
    ("f0 move over Q codes, range A / B (%)", ("f0_vs_q_a", "f0_vs_q_b")),
    ("Q at Q code 1, range A / B", ("q_nom_a", "q_nom_b")),
    ("Q over mismatch, 3 sigma, range A / B", ("q_nom_a_mismatch", "q_nom_b_mismatch")),
    ("Q at Q code 1 over every F code, least / greatest", ("q_every_code_min", "q_every_code_max")),
    ("gm3 R1 at Q code 1", ("q_loop_gain",)),
    ("Q against 4/(Qc + 1), worst Q code, range A / B (%)", ("q_code_table_a", "q_code_table_b")),
    ("LP noise, 10 Hz to 1 MHz, F = 4 / F = 0 (uV)", ("noise_lp", "noise_lp_f0")),
    ("LP THD, range A / B, 100 mVpp at f0/4 (dBc)", ("thd_a", "thd_b")),
    ("LP THD over mismatch, 3 sigma, range A (dBc)", ("thd_a_mismatch",)),
    ("BP / LP THD at f0, rated input of Q code 1 (dBc)", ("rated_bp_thd", "rated_lp_thd")),
    ("supply, range B, F = 7, Q code 7 (uA)", ("supply_every_corner",)),
    ("supply at tt, range B, F = 7, against 9 uA / 8.1 uA (uA)",
     ("supply_b_top", "supply_tt_margin")),
    ("host current on VDD, VREF and VIN in power-down, less IBIAS (nA)", ("pd_current",)),
    ("output DC from VREF, worst output (mV)", ("output_offset",)),
    ("output DC from VREF at F = 0 and 7, range A / B (mV)",
     ("output_offset_range_a", "output_offset_range_b")),
    ("output DC from VREF at F = 0, every mismatch sample (mV)", ("output_offset_mismatch",)),
    ("shape error, middle codes (dB)", ("function",)),
    ("shape error, middle codes, every mismatch sample (dB)", ("function_mismatch",)),
    ("shape error, every code (dB)", ("function_every_code",)),
    ("shape error, every code, row held at tt only (dB)", ("function_all_codes",)),
    ("shape error, every code, every mismatch sample (dB)", ("function_all_codes_mismatch",)),
    ("shape error, range B, F = 7, Q code 1 / F = 4, Q code 0 (dB)",
     ("function_b_f7", "function_b_q0")),
    ("AP and HP phase at f0 (deg)", ("allpass_highpass_phase",)),
    ("pool gain error (dB)", ("pool_gain",)),
    ("pool pole over 1.04 MHz", ("pool_bandwidth",)),
    ("pool phase margin (deg)", ("pool_stability",)),
    ("DAC off-leg current (nA)", ("dac_off_leak",)),
    ("constant-gm settle after PD / after VDD ramp (us)", ("startup_pd", "startup_ramp")),
    ("constant-gm output copy (nA) / match of both starts (%)",
     ("startup_icgm_final", "startup_icgm_match")),
    ("LP settling after RANGE A to B / B to A / first B to A at F = 3, Q code 1 / F 3 to 4 (us)",
     ("modes_range_b_settle", "modes_range_a_settle", "modes_range_a_first_settle",
      "modes_fcode_settle")),
    ("HP, BS and AP settling after RANGE A to B / B to A / first B to A at F = 3, Q code 1 (us)",
     ("modes_range_b_pools", "modes_range_a_pools", "modes_range_a_first_pools")),
    ("supply after RANGE A to B / B to A at F = 3, Q code 1 / F step (uA)",
     ("modes_range_b_supply", "modes_range_a_supply", "modes_fcode_supply")),
    ("LP settling after Q code 0 to 7 / 7 to 0, range A, F = 0 (us)",
     ("modes_qcode_up_settle", "modes_qcode_down_settle")),
    ("supply after Q code 0 to 7 / 7 to 0 (uA)", ("modes_qcode_up_supply", "modes_qcode_down_supply")),
    ("wake from power-down, range A, F = 4, Q code 1 / F = 0, Q code 0, 1, 7 (us)",
     ("modes_wake_settle", "modes_wake_a_f0_q0", "modes_wake_a_f0_q1", "modes_wake_a_f0_q7")),
    ("wake from power-down, range B, F = 0 (us) / supply after wake (uA)",
     ("modes_wake_b_f0", "modes_wake_supply")),
    ("VIN DC range around VREF, outputs within 5 mV (mV)", ("vin_dc_range",)),
    ("Q shift / shape error, VIN DC at VREF -+ 30 mV (% / dB)", ("vin_dc_q", "vin_dc_shape")),
    ("Q shift / shape error, VREF through 100 kOhm (% / dB)",
     ("vref_source_q", "vref_source_shape")),
    ("Q shift / shape error, 1 GOhm on LP and BP, 10 MOhm on HP, BS, AP (% / dB)",
     ("load_q", "load_shape")),
    ("PSRR of LP, BP and HP at 100 Hz / f0 / 10 f0, least (dB)",
     ("psrr_100hz", "psrr_f0", "psrr_10f0")),
    ("IBIAS pin at 120 % of IBIAS (V)", ("ibias_pin",)),
    ("f0 sensitivity to IBIAS / Q shift over IBIAS (%)", ("ibias_sensitivity", "ibias_q")),
    ("code-pin threshold, least / greatest (% of VDD)", ("code_threshold_low",
                                                           "code_threshold_high")),
    ("code-pin capacitance (fF)", ("code_cin",)),
    ("integrator phase error at unity gain (deg)", ("integrator_phase",)),
    ("integrator gm/Id, range A / B (1/V)", ("integrator_gm_id_a", "integrator_gm_id_b")),
    ("model LP f0 against the transistors (%)", ("model_f0",)),
    ("stretch: LP THD, range A / B (dBc)", ("thd_a_stretch", "thd_b_stretch")),
    ("stretch: supply, range A, F = 7 (uA)", ("supply_a_top_stretch",)),
    ("core alone: LP f0, range A, F = 4 (Hz)", ("core_lp_f0",)),
    ("core alone: R2/R1 / C1/C2 of the drawn arrays", ("r2_r1_ratio", "c1_c2_ratio")),
    ("core alone: R2/R1 / C1/C2 in every mismatch sample",
     ("r2_r1_ratio_mismatch", "c1_c2_ratio_mismatch")),
]


def readme_cell(row, corner):
    if not row.measured:
        return "not run" if corner == "tt" else ""
    if row.bounds:
        return f"{show(min(row.bounds))} to {show(max(row.bounds))}" if corner == "tt" else ""
    if row.samples:
        if corner != "tt":
            return ""
        if min(row.samples) == max(row.samples):
            return show_row(row, row.samples[0])
        return f"{show(min(row.samples))} to {show(max(row.samples))}"
    return show_row(row, row.corners.get(corner))


def join_distinct(parts, same_figure=True):
    if same_figure and all(part == parts[0] for part in parts):
        return parts[0]
    return " / ".join(parts) if any(parts) else ""


def readme_table(context):
    corners = context.runs["moivo"].corners
    rows = {name: row for rows in context.rows.values() for name, row in rows.items()}
    lines = []
    covered = set()
    for label, names in README_LINES + [(f"`{name}`", (name,)) for name in rows]:
        names = [name for name in names if name in rows and name not in covered]
        if not names:
            continue
        covered.update(names)
        chosen = [rows[name] for name in names]
        same = len({row.spec.figure for row in chosen}) == 1
        limits = join_distinct([limit_text(row.spec) for row in chosen])
        cells = [join_distinct([readme_cell(row, corner) for row in chosen], same)
                 for corner in corners]
        statuses = join_distinct([row.status for row in chosen])
        lines.append([label, limits] + cells + [statuses])
    header = ["figure", "limit"] + corners + ["status"]
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(cells) + " |" for cells in lines]
    return text


def readme_results(context):
    described = []
    for corner in context.corner_table:
        process = corner.get("process")
        process = f"{process}, " if process and process != corner["name"] else ""
        described.append(f"{corner['name']} ({process}{corner.get('vdd')} V, "
                         f"{corner.get('temp')} C)")
    lines = [README_START, ""]
    lines += paragraph(
        f"All figures come from the {context.run_name(*CONFIGS)}, at",
        f"{', '.join(described[:-1])} and {described[-1]}.",
        "The core (integrator segments, Q OTA, canceller on X, range references, C1, C2, R1 and",
        "R2) is simulated from its extracted layout. The DAC, the constant-gm cell, the pools and",
        "the power-down hold are not drawn yet and run from their schematics. The sign-off tool",
        "labels every row of signoff/moivo.toml \"on the schematic\" because those blocks are in",
        "its netlist, although the core in it is extracted.",
        "Mismatch rows are at tt with fixed seeds. `doc/datasheet.rst` gives every row with its",
        "source and condition, and the plots.")
    lines += readme_verdict(context)
    lines += readme_table(context)
    lines += ["", README_END]
    return "\n".join(lines)


def readme_verdict(context):
    """The last line of each sign-off run, and the items of signoff/pending that keep it open."""
    verdicts = []
    for name, run in context.runs.items():
        verdict = run.report.get("verdict")
        verdicts.append(f"SIGNOFF {verdict} for {name}" if verdict else f"no verdict for {name}")
    lines = paragraph(f"That run ends with {' and '.join(verdicts)}. Only SIGNOFF PASS is signed "
                      "off.")
    if context.pending:
        keys = [f"`{key.split(':')[-1]}`" for key in context.pending]
        listed = f"{', '.join(keys[:-1])} and {keys[-1]}" if len(keys) > 1 else keys[0]
        lines += paragraph(f"The open items of `signoff/pending` are {listed}. Rows among them "
                           "are run and printed, and a miss on one of them leaves the verdict "
                           "open rather than failed.")
    return lines


def rewrite_readme(text, results):
    start, end = text.find(README_START), text.find(README_END)
    if start < 0 or end < start:
        raise ValueError("README.md has no results markers")
    return text[:start] + results + text[end + len(README_END):]


# main

def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff", type=Path,
                        help="signoff run folder holding moivo/ and moivo_core/ (default: "
                             "build/signoff)")
    parser.add_argument("--out", type=Path,
                        help="write the datasheet, plots and README.md here instead of doc/ and "
                             "the project's README.md")
    parser.add_argument("--revision", help="revision of the run, when the run folder has none")
    parser.add_argument("--origin", default="",
                        help="who made the run, as in 'signoff run ... of CI' (e.g. CI)")
    parser.add_argument("--records", type=Path, default=ROOT / "doc" / "records",
                        help="folder of the records of long runs (default: doc/records)")
    parser.add_argument("--layout", type=Path, default=Path("build/layout"),
                        help="folder of the GDS files from make layout (default: build/layout)")
    parser.add_argument("--all-records", action="store_true",
                        help="fail when a record is missing")
    return parser.parse_args(argv)


def read_ac(run, warnings):
    ac = {}
    for letter in RANGES:
        path = run.bench_folder("ac") / "tt" / f"ac_{letter.lower()}.dat"
        if not path.exists():
            warnings.append(f"{path}: not found, responses left out")
            continue
        sweep = read_sweep(path, near_path(path))
        ac[letter] = (sweep, measure_bench_sweep(path))
    return ac


def read_model(run):
    folder = run.bench_folder("model")
    figures = {}
    if folder.is_dir():
        for corner in run.corners:
            found = figures_in(folder / corner / "command.log")
            if found:
                figures[corner] = found
    return figures


def make_plots(context, out, made):
    plots = {}

    def plot(key, name, function, *arguments):
        try:
            plots[key] = function(*arguments, out / name)
            made.append(out / name)
        except ImportError as error:
            context.warnings.append(f"{name} not drawn: {error}")

    if context.ac:
        plot("responses", "datasheet_responses.png", plot_responses,
             {letter: (sweep, figures.f0) for letter, (sweep, figures) in context.ac.items()})
    corners = context.runs["moivo"].corners
    extra = sorted({key[0] for key in context.codes} - set(corners))
    if context.codes:
        plot("f0_codes", "datasheet_f0_codes.png", plot_codes, context.codes, corners + extra, "f")
        plot("q_codes", "datasheet_q_codes.png", plot_codes, context.codes, corners + extra, "q")
    for key, function in (("noise", plot_noise), ("group_delay", plot_group_delay),
                          ("thd_amplitude", plot_thd), ("rated_inputs", plot_rated)):
        if key in context.records:
            short = {"thd_amplitude": "thd", "rated_inputs": "rated"}.get(key, key)
            plot(short, f"datasheet_{short}.png", function, context.records[key])
    supply_key, supply = settled_supply(context)
    if supply is not None:
        plot("supply", "datasheet_supply.png", plot_supply, supply)

    picture = ROOT / "doc" / "moivo_layout.png"
    if picture.exists():
        if out.resolve() != picture.parent.resolve():
            shutil.copyfile(picture, out / picture.name)
        plots["layout"] = picture.name
    return plots


def collect(args, warnings):
    pending = read_pending(ROOT / "signoff" / "pending")
    runs = {config: read_run(args.run, config) for config in CONFIGS}
    records, missing = read_records(args.records)
    rows = {config: build_rows(run, pending, warnings) for config, run in runs.items()}
    folded = {config: fold_mismatch(dict(config_rows), records if config == "moivo" else {})
              for config, config_rows in rows.items()}

    revision, how = revision_of(args.run, args.revision)
    matches = {}
    if revision:
        for config, run in runs.items():
            matches[config] = check_revision(revision, run, warnings)
    else:
        head = head_revision()
        if head and all(run.report.get("inputs") and check_revision(head, run, [])
                        for run in runs.values()):
            revision, how = head, "matched"
            print(f"revision {head} taken from HEAD, whose circuits and benches match the run's "
                  "inputs")
        else:
            warnings.append("the run records no revision and none was given (--revision)")

    codes = code_sweeps(runs["moivo"], warnings)
    source = runs["moivo"].sources.get("codes")
    codes_source = f"from bench codes of the run ({source})" if codes else ""
    if not codes and "sweeps" in records:
        codes = codes_from_record(records["sweeps"])
        codes_source = f"from the sweep record ({record_words_of(records['sweeps'])})"

    area = area_figures(args.layout, runs["moivo"], warnings)
    rules, rules_why = kit_rules(area.get("gds")) if area.get("core") else (
        None, area.get("why", "no GDS of the core"))

    return Context(runs=runs, rows=rows, folded=folded, records=records, missing=missing,
                   revision=revision, revision_how=how, origin=args.origin, codes=codes,
                   codes_source=codes_source or "not measured", ac=read_ac(runs["moivo"], warnings),
                   area=area, rules=rules, rules_why=rules_why, model=read_model(runs["moivo"]),
                   pending=pending, plots={}, warnings=warnings, revision_matches=matches)


def main(argv=None):
    args = parse(argv)
    warnings = []
    try:
        context = collect(args, warnings)
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return EXIT_BAD_DATA

    if context.missing:
        print("records not run: " + ", ".join(f"{name}.csv" for name in context.missing)
              + f" (in {args.records})")
    if context.missing and args.all_records:
        print("datasheet: every record is required (--all-records)", file=sys.stderr)
        return EXIT_BAD_DATA
    if not context.model:
        print("model bench not run: the datasheet gives no model figure")

    out = args.out or ROOT / "doc"
    out.mkdir(parents=True, exist_ok=True)
    made = []
    context.plots = make_plots(context, out, made)
    for stale in out.glob("datasheet_*.png"):
        if stale not in made:
            stale.unlink()
    (out / "datasheet.rst").write_text(datasheet(context))

    readme = ROOT / "README.md"
    target = out / "README.md" if args.out else readme
    try:
        target.write_text(rewrite_readme(read_text(readme), readme_results(context)))
    except ValueError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return EXIT_BAD_DATA

    for warning in context.warnings:
        print(f"warning: {warning}")
    print(f"wrote {out / 'datasheet.rst'}, {len(made)} plots and {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
