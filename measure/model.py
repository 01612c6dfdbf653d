"""Command bench model: block fits at one corner, and the model's LP f0 against the transistors."""

import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .biquad import measure_bench_sweep, read_sweep
from .fit import fit_tanh, inversion_factor, mirror_pole, slope_at_zero, slope_factor
from .netlist import ROOT, body_lines, flatten, run_deck, signoff_spiceinit, subckt_names, use_model
from .thd import measure_thd
from .wrdata import MeasureError, read_wrdata

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

MIDDLE_CODE = 4
Q_CODE_NOMINAL = 1
RANGES = {0: "a", 1: "b"}
NOMINAL_F0 = {0: 5e3, 1: 50e3}
THD_FREQUENCY = {0: 1250.0, 1: 12500.0}
POOL_RATIO = 36
CANCELLER_RATIO = 1 / 28
CGM_K = 8
CGM_COPY = 0.25

SWEEP_SPAN = 0.15
SWEEP_STEP = 5e-3
PIN_LOAD = 2e-12
R_STEP = 0.05
NGSPICE_MINUTES = 20

RESULT = re.compile(r"^result (\S+) (\S+)\s*$", re.MULTILINE)
POOLS = {"hp": ("hp1", "hp2", "hp3"), "ap": ("ap1", "ap2", "ap3"), "bs": ("bs1",)}
HELD = ("vvin", "vx", "vbp", "vlp")
POOL_GROUPS = {1: ("hp1", "ap1", "bs1"), 2: ("hp2", "ap2"), 3: ("hp3", "ap3")}


@dataclass
class Corner:
    name: str
    vdd: float
    vref: float
    iref: float
    temp: float
    folder: Path
    header: Path
    cells: Path

    @property
    def thermal_voltage(self):
        return BOLTZMANN * (self.temp + 273.15) / CHARGE


@dataclass
class Fit:
    values: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)


def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = Corner(
            name=os.environ["SIGNOFF_CORNER"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            vref=float(os.environ["SIGNOFF_VREF"]),
            iref=float(os.environ["SIGNOFF_IREF"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            folder=folder,
            header=Path(os.environ["SIGNOFF_HEADER"]),
            cells=Path(os.environ["SIGNOFF_NETLIST"]),
        )
    except KeyError as missing:
        raise MeasureError(Path("."), f"environment variable {missing.args[0]} is not set "
                                      "(run under signoff)") from None
    except ValueError as error:
        raise MeasureError(Path("."), f"bad corner value in the environment ({error})") from None
    for path in (corner.header, corner.cells):
        if not path.is_file():
            raise MeasureError(path, "file not found")
    return corner


def ngspice(corner, name, deck):
    """Run one deck in its own folder and return the folder and its log text."""
    folder = corner.folder / name
    log = run_deck(folder, deck, signoff_spiceinit(corner.folder), NGSPICE_MINUTES)
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "singular matrix" in lowered \
                or "timestep too small" in lowered:
            raise MeasureError(folder / "run.log", line.strip())
    return folder, log


def results(folder, log, names):
    found = {match.group(1): match.group(2) for match in RESULT.finditer(log)}
    values = {}
    for name in names:
        if name not in found:
            raise MeasureError(folder / "run.log", f"no result {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise MeasureError(folder / "run.log", f"result {name} is '{found[name]}'") from None
        if not math.isfinite(values[name]):
            raise MeasureError(folder / "run.log", f"result {name} is {found[name]}")
    return values


# decks

def fixture(corner, code_pins=True):
    lines = [f".include {corner.header}", f".include {corner.cells}"]
    drop = subckt_names(corner.cells)
    lines.append(flatten("ip/moivo_pool.sp", drop))
    lines.append(flatten("ip/moivo_follower.sp", drop))
    lines += [
        ".param range=0 fcode=4 qcode=1",
        "vdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        "vref VREF 0 {vref}",
    ]
    if code_pins:
        lines += [
            "ibias IBIAS 0 {iref}",
            "vrange RANGE 0 {vdd*range}",
            "vf0 F0 0 {vdd*(fcode - 2*floor(fcode/2))}",
            "vf1 F1 0 {vdd*(floor(fcode/2) - 2*floor(fcode/4))}",
            "vf2 F2 0 {vdd*floor(fcode/4)}",
            "vq0 Q0 0 {vdd*(qcode - 2*floor(qcode/2))}",
            "vq1 Q1 0 {vdd*(floor(qcode/2) - 2*floor(qcode/4))}",
            "vq2 Q2 0 {vdd*floor(qcode/4)}",
            "vpd PD 0 0",
        ]
    return lines


def code_pins(corner, band, fcode, qcode):
    """alter commands that set the code pins; the sources keep the netlist, so no reset is needed."""
    levels = {"vrange": band, "vf0": fcode & 1, "vf1": fcode >> 1 & 1, "vf2": fcode >> 2 & 1,
              "vq0": qcode & 1, "vq1": qcode >> 1 & 1, "vq2": qcode >> 2 & 1}
    return [f"alter @{source}[dc]={corner.vdd * level:.6g}" for source, level in levels.items()]


def replace_nodes(line, replacements):
    tokens = line.split()
    return " ".join([tokens[0]] + [replacements.get(token.upper(), token) for token in tokens[1:]])


def write_complex(file, vectors):
    """Control lines that write the real and imaginary parts of each (name, expression)."""
    lines = []
    names = []
    for name, expression in vectors:
        lines += [f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})"]
        names += [f"{name}_re", f"{name}_im"]
    return lines + [f"wrdata {file} {' '.join(names)}"]


def blocks_deck(corner):
    """The bias chain and the core with X, BP, LP and VIN held, and the pools with their own inputs."""
    instances = {line.split()[0].lower(): line for line in body_lines("ip/moivo.sp", "moivo")}
    lines = ["Moivo model characterisation: core, bias and pools at one corner"]
    lines += fixture(corner)

    lines += [
        instances["xdac"],
        replace_nodes(instances["xcgm"], {"ICGM": "ICGM_CELL"}),
        "vmcgm ICGM ICGM_CELL 0",
        instances["xcore"],
        "vvin VIN 0 dc {vref} ac 0",
        "vx X 0 dc {vref} ac 0",
        "vbp BP 0 dc {vref} ac 0",
        "vlp LP 0 dc {vref} ac 0",
    ]

    # pools, each input on its own source and each output on its pin load
    for pool, inputs in POOLS.items():
        key = f"x{pool}"
        ports = {"IPOOL_" + pool.upper(): f"IPOOL_{pool.upper()}_CELL"}
        tokens = instances[key].split()
        for index, node in enumerate(inputs, start=1):
            tokens[index] = node.upper()
        lines.append(replace_nodes(" ".join(tokens), ports))
        lines.append(f"vm{pool} IPOOL_{pool.upper()} IPOOL_{pool.upper()}_CELL 0")
        for node in inputs:
            lines.append(f"v{node} {node.upper()} 0 dc {{vref}} ac 0")
        lines.append(f"c{pool} {pool.upper()} 0 {PIN_LOAD:g}")
        lines.append(f"i{pool} 0 {pool.upper()} dc 0 ac 0")

    low, high = corner.vref - SWEEP_SPAN, corner.vref + SWEEP_SPAN
    sweep = f"{low:.6g} {high:.6g} {SWEEP_STEP:g}"
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    # Every analysis finds its operating point afresh, which costs far more than the sweep's
    # points, so each code gets two sweeps and nothing else.
    for band in RANGES:
        for code in range(8):
            control += code_pins(corner, band, code, Q_CODE_NOMINAL)
            control += [f"dc vx {sweep}", "let ibp = i(vbp)", "let ix = i(vx)",
                        f"wrdata sweep_x_{band}_{code}.dat ibp ix",
                        f"dc vbp {sweep}", "let ilp = i(vlp)", "let ix = i(vx)",
                        f"wrdata sweep_bp_{band}_{code}.dat ilp ix"]

    # Q codes at the middle F code of range A
    for qcode in range(8):
        control += code_pins(corner, 0, MIDDLE_CODE, qcode)
        control += [f"dc vbp {sweep}", "let ix = i(vx)", f"wrdata sweep_q_{qcode}.dat ix"]

    # small signal at the middle codes
    for band in RANGES:
        start = NOMINAL_F0[band] / 10
        control += code_pins(corner, band, MIDDLE_CODE, Q_CODE_NOMINAL) + ["op"]
        for pool in POOLS:
            control += [f"let ipool = i(vm{pool})", f"echo \"result ipool_{pool}_{band} $&ipool\""]
        control += ["let icgm = i(vmcgm)", f"echo \"result icgm_{band} $&icgm\""]
        for driven in HELD:
            control += [f"alter @{driven}[acmag]=1", f"ac dec 10 {start:g} {start * 100:g}"]
            control += write_complex(f"ac_{driven}_{band}.dat",
                                     [(source, f"i({source})") for source in HELD])
            control.append(f"alter @{driven}[acmag]=0")

        # pools: inputs in three groups, then the outputs driven by current
        for group, sources in POOL_GROUPS.items():
            control += [f"alter @v{source}[acmag]=1" for source in sources]
            control += ["ac dec 20 100 100meg"]
            control += write_complex(f"pool_in{group}_{band}.dat",
                                     [(pool, f"v({pool})") for pool in POOLS]
                                     + [(source, f"i(v{source})") for source in sources])
            control += [f"alter @v{source}[acmag]=0" for source in sources]
        control += [f"alter @i{pool}[acmag]=1" for pool in POOLS]
        control += ["ac dec 20 100 100meg"]
        control += write_complex(f"pool_out_{band}.dat", [(pool, f"v({pool})") for pool in POOLS])
        control += [f"alter @i{pool}[acmag]=0" for pool in POOLS]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def passives_deck(corner):
    """R1 and R2 of the core alone, every other port held."""
    line = body_lines("ip/moivo.sp", "moivo")
    core = next(item for item in line if item.split()[0].lower() == "xcore")
    held = {"IINTA": "0", "IINTB": "0", "IQ": "0"}
    tokens = core.split()
    for index, token in enumerate(tokens[1:], start=1):
        upper = token.upper()
        if upper.startswith("ON_"):
            tokens[index] = "0"
        elif upper.startswith("OFF_"):
            tokens[index] = "VDD"
        elif upper in held:
            tokens[index] = held[upper]
    lines = ["Moivo model characterisation: R1 and R2 of the core"]
    lines += [f".include {corner.header}", f".include {corner.cells}",
              "vdd VDD 0 {vdd}", "vvss VSS 0 0", "vref VREF 0 {vref}", " ".join(tokens),
              "vvin VIN 0 {vref}", "vx X 0 {vref}", "vbp BP 0 {vref}", "vlp LP 0 {vref}",
              f"vr2a R2A 0 {{vref + {R_STEP}}}", f"vr2b R2B 0 {{vref - {R_STEP}}}",
              ".control", "op", "let ir2 = i(vr2b)", "echo \"result ir2 $&ir2\"",
              "let ix = i(vx)", "echo \"result ix0 $&ix\"",
              f"alter @vvin[dc]={corner.vref + R_STEP:.6g}", "op",
              "let ix = i(vx)", "echo \"result ix1 $&ix\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_deck(corner, bench, title, model=None):
    """A bench of the project with the transistor filter, or with the model in its place."""
    drop = subckt_names(corner.cells)
    body = flatten(bench, drop)
    lines = body.splitlines()
    if not lines:
        raise MeasureError(ROOT / bench, "empty bench")
    lines = lines[1:]
    head = [title, f".include {corner.header}", f".include {corner.cells}"]
    if model is not None:
        head += [f".include {ROOT / 'model' / 'moivo_model.sp'}", f".include {model}"]
        lines = use_model("\n".join(lines)).splitlines()
    return "\n".join(head + lines) + "\n"


# fits

def load(folder, name, columns):
    return read_wrdata(folder / name, columns)


def fit_blocks(corner, folder, log, passives):
    ut = corner.thermal_voltage
    fit = Fit()
    values = fit.values
    figures = fit.figures

    # R1 and R2
    r1 = R_STEP / (passives["ix1"] - passives["ix0"])
    r2 = 2 * R_STEP / abs(passives["ir2"])
    values["r1"] = abs(r1)
    values["r2"] = r2

    # integrators: gm at zero and the tail from a tanh fit, at every code
    tails = {band: [] for band in RANGES}
    gms = {(band, stage): [] for band in RANGES for stage in (1, 2)}
    for band in RANGES:
        for code in range(8):
            x_name = f"sweep_x_{band}_{code}.dat"
            bp_name = f"sweep_bp_{band}_{code}.dat"
            x_data = load(folder, x_name, ("v-sweep", "ibp", "ix"))
            bp_data = load(folder, bp_name, ("v-sweep", "ilp", "ix"))
            dx = x_data["v-sweep"] - corner.vref
            dbp = bp_data["v-sweep"] - corner.vref
            gm1 = slope_at_zero(folder / x_name, dx, x_data["ibp"])
            gm2 = slope_at_zero(folder / bp_name, dbp, bp_data["ilp"])
            amplitude1 = abs(fit_tanh(folder / x_name, dx, x_data["ibp"])[2])
            amplitude2 = abs(fit_tanh(folder / bp_name, dbp, bp_data["ilp"])[2])
            if gm1 <= 0 or gm2 <= 0:
                raise MeasureError(folder / x_name, f"integrator gm is not positive at F = {code}")
            tails[band].append((amplitude1 + amplitude2) / 2)
            gms[(band, 1)].append(gm1)
            gms[(band, 2)].append(gm2)
            if code == MIDDLE_CODE:
                letter = RANGES[band]
                figures[f"gm1_{letter}_ns"] = gm1 * 1e9
                figures[f"gm2_{letter}_ns"] = gm2 * 1e9

                # current into each held node at zero input: the OTA's own offset and the leakage
                values[f"ioffset_int1{letter}"] = float(np.interp(0.0, dx, x_data["ibp"]))
                values[f"ioffset_int2{letter}"] = float(np.interp(0.0, dbp, bp_data["ilp"]))

    for band, letter in RANGES.items():
        for code, tail in enumerate(tails[band]):
            values[f"{letter}{code}"] = tail / corner.iref
        for stage in (1, 2):
            n, specific, error = slope_factor(tails[band], gms[(band, stage)], ut)
            values[f"n_int{stage}{letter}"] = n
            values[f"ispec_int{stage}{letter}"] = specific
            figures[f"int{stage}_{letter}_gm_fit_err_pct"] = 100 * error

    # Q OTA over the Q codes
    q_tails = []
    q_gms = []
    icgm = results(folder, log, ["icgm_0"])["icgm_0"]
    for qcode in range(8):
        name = f"sweep_q_{qcode}.dat"
        data = load(folder, name, ("v-sweep", "ix"))
        dbp = data["v-sweep"] - corner.vref
        gm3 = -slope_at_zero(folder / name, dbp, data["ix"])
        if gm3 <= 0:
            raise MeasureError(folder / name, f"gm3 is not positive at Q code {qcode}")
        q_tails.append(abs(fit_tanh(folder / name, dbp, data["ix"])[2]))
        q_gms.append(gm3)
        values[f"q{qcode}r"] = q_tails[-1] / icgm
    values["n_q"], values["ispec_q"], error = slope_factor(q_tails, q_gms, ut)
    figures["q_gm_fit_err_pct"] = 100 * error
    figures["gm3_q1_ns"] = q_gms[Q_CODE_NOMINAL] * 1e9

    # constant-gm cell
    cgm_current = icgm
    values["n_cgm"] = cgm_current * r2 / (CGM_COPY * ut * math.log(CGM_K))
    figures["icgm_na"] = cgm_current * 1e9

    # canceller on X and the Q OTA's output conductance
    # The X sweep is no clean tanh, because the Q OTA's output leaves saturation on one side, so
    # only the net conductance at the middle is fitted. The canceller's tail is its design share of
    # the Q tail (the tail_x finger), and a net negative conductance is its transconductance.
    name = f"sweep_x_0_{MIDDLE_CODE}.dat"
    data = load(folder, name, ("v-sweep", "ibp", "ix"))
    dx = data["v-sweep"] - corner.vref
    conductance = -slope_at_zero(folder / name, dx, data["ix"] + dx / values["r1"])
    q_tail = q_tails[Q_CODE_NOMINAL]
    values["neg"] = CANCELLER_RATIO
    negative = max(-conductance, 1e-12)
    values["n_neg"] = CANCELLER_RATIO * q_tail / (2 * ut * negative)
    values["va_q"] = q_tail / (2 * conductance) if conductance > 0 else 1e6
    values["ioffset_q"] = float(np.interp(0.0, dx, data["ix"]))
    figures["x_conductance_ns"] = conductance * 1e9

    # node capacitance, output conductance and mirror pole at the middle codes
    columns = ("frequency",) + tuple(f"{source}_{part}" for source in HELD
                                     for part in ("re", "im"))
    capacitance = {"bp": [], "lp": [], "x": []}
    for band, letter in RANGES.items():
        data = {driven: load(folder, f"ac_{driven}_{band}.dat", columns)
                for driven in ("vx", "vbp", "vlp")}
        frequency = data["vx"]["frequency"]
        index = int(np.argmin(np.abs(np.log(frequency / NOMINAL_F0[band]))))
        omega = 2 * math.pi * frequency[index]

        def current(driven, source):
            return complex(data[driven][f"{source}_re"][index], data[driven][f"{source}_im"][index])

        tail = tails[band][MIDDLE_CODE]
        for stage, driven, sink, node in ((1, "vx", "vbp", "bp"), (2, "vbp", "vlp", "lp")):
            gm = current(driven, sink)
            load_admittance = -current(f"v{node}", f"v{node}")
            n = values[f"n_int{stage}{letter}"] / inversion_factor(
                tail, values[f"ispec_int{stage}{letter}"])
            pole = mirror_pole(math.atan2(gm.imag, gm.real), frequency[index])
            values[f"cmirror_int{stage}{letter}"] = (0.0 if math.isinf(pole) else
                                                     tail / (2 * n * ut * 2 * math.pi * pole))
            values[f"va_int{stage}{letter}"] = (tail / (2 * load_admittance.real)
                                                if load_admittance.real > 0 else 1e6)
            capacitance[node].append(load_admittance.imag / omega)
            figures[f"mirror_pole_int{stage}_{letter}_mhz"] = pole / 1e6
            figures[f"c_{node}_{letter}_pf"] = load_admittance.imag / omega * 1e12
        capacitance["x"].append(-current("vx", "vx").imag / omega)
        figures[f"c_x_{letter}_pf"] = capacitance["x"][-1] * 1e12
    for node, list_ in capacitance.items():
        values[f"c_{node}"] = float(np.mean(list_))

    # Q OTA mirror pole, from gm3 at the range-B middle code
    data = load(folder, "ac_vbp_1.dat", columns)
    frequency = data["frequency"]
    index = int(np.argmin(np.abs(np.log(frequency / NOMINAL_F0[1]))))
    gm3 = -complex(data["vx_re"][index], data["vx_im"][index])
    pole = mirror_pole(math.atan2(gm3.imag, gm3.real), frequency[index])
    values["cmirror_q"] = 0.0 if math.isinf(pole) else q_tail / (
        2 * values["n_q"] / inversion_factor(q_tail, values["ispec_q"]) * ut * 2 * math.pi * pole)

    # pools
    fit_pools(corner, folder, log, values, figures)
    return fit


def fit_pools(corner, folder, log, values, figures):
    ut = corner.thermal_voltage
    currents = results(folder, log, [f"ipool_{pool}_{band}" for pool in POOLS for band in RANGES])
    for band, letter in RANGES.items():
        values[f"pool{letter}"] = np.mean([currents[f"ipool_{pool}_{band}"] for pool in POOLS]) \
            / corner.iref

    output_columns = ("frequency",) + tuple(f"{pool}_{part}" for pool in POOLS
                                            for part in ("re", "im"))
    per_pool = {pool: {key: [] for key in ("na", "nb", "va", "cmirror", "cin", "cout")}
                for pool in POOLS}
    for band, letter in RANGES.items():
        inputs = {}
        for group, sources in POOL_GROUPS.items():
            columns = output_columns + tuple(f"{source}_{part}" for source in sources
                                             for part in ("re", "im"))
            inputs[group] = load(folder, f"pool_in{group}_{band}.dat", columns)
        outputs = load(folder, f"pool_out_{band}.dat", output_columns)
        frequency = outputs["frequency"]
        low = 0
        for pool in POOLS:
            tail = POOL_RATIO * currents[f"ipool_{pool}_{band}"]
            impedance = outputs[f"{pool}_re"] + 1j * outputs[f"{pool}_im"]
            rout = impedance[low].real
            a1 = inputs[1][f"{pool}_re"][low]
            b = inputs[3][f"{pool}_re"][low] if pool != "bs" else 0.0
            gma = a1 / rout
            go = (1 - a1) / rout
            per_pool[pool]["na"].append(tail / (2 * ut * gma))
            per_pool[pool]["nb"].append(tail / (2 * ut * b / rout) if b > 0 else 1e3)
            per_pool[pool]["va"].append(tail / go if go > 0 else 1e6)
            figures[f"pool_{pool}_gain_{letter}"] = (b if pool != "bs" else a1)
            figures[f"pool_{pool}_rout_{letter}_kohm"] = rout / 1e3

            # output capacitance, from the admittance where it is mostly capacitive
            admittance = 1 / impedance
            corner_index = int(np.argmin(np.abs(admittance.real - admittance.imag)))
            index = max(corner_index // 2, 1)
            omega = 2 * math.pi * frequency[index]
            per_pool[pool]["cout"].append(max(admittance[index].imag / omega - PIN_LOAD, 0.0))

            # mirror pole: the lag of the V1 gain beyond that of the output node
            gain = inputs[1][f"{pool}_re"] + 1j * inputs[1][f"{pool}_im"]
            unity = int(np.argmin(np.abs(np.abs(gain) - abs(gain[low]) / math.sqrt(2))))
            index = max(unity // 2, 1)
            total = PIN_LOAD + per_pool[pool]["cout"][-1]
            omega = 2 * math.pi * frequency[index]
            closed = gain[index] * (1 + 1j * omega * total * rout)
            # The output pole is divided out only roughly, so a lag past a mirror pole's reach
            # is read as no mirror pole.
            try:
                pole = mirror_pole(math.atan2(closed.imag, closed.real), frequency[index])
            except ValueError:
                pole = math.inf
            n = per_pool[pool]["na"][-1]
            per_pool[pool]["cmirror"].append(0.0 if math.isinf(pole) else
                                             tail / (2 * n * ut * 2 * math.pi * pole))

            # input capacitance, from the source of the first input at the lowest decade
            source = POOLS[pool][0]
            current = complex(inputs[1][f"{source}_re"][low + 20], inputs[1][f"{source}_im"][low + 20])
            per_pool[pool]["cin"].append(max(-current.imag / (2 * math.pi * frequency[low + 20]), 0.0))
    for pool, fits in per_pool.items():
        for key, list_ in fits.items():
            values[f"{key}_{pool}"] = float(np.mean(list_))


# model

def model_cards(corner, values):
    v = values
    lines = [f"* model parameters at {corner.name}, fitted by python3 -m measure model",
             f".param c_bp={v['c_bp']:.6g} c_lp={v['c_lp']:.6g} c_x={v['c_x']:.6g} r1={v['r1']:.6g}"]
    dac = " ".join([f"{letter}{code}={v[f'{letter}{code}']:.6g}" for letter in "ab"
                    for code in range(8)] + [f"q{code}r={v[f'q{code}r']:.6g}" for code in range(8)]
                   + [f"neg={v['neg']:.6g}", f"poola={v['poola']:.6g}", f"poolb={v['poolb']:.6g}"])
    lines.append(f".model moivo_dac_fit moivo_dac {dac}")
    lines.append(f".model moivo_cgm_fit moivo_cgm n={v['n_cgm']:.6g} k={CGM_K} r2={v['r2']:.6g} "
                 f"copy={CGM_COPY}")
    for stage in (1, 2):
        for letter in "ab":
            lines.append(f".model moivo_int{stage}{letter} moivo_ota n={v[f'n_int{stage}{letter}']:.6g} "
                         f"ispec={v[f'ispec_int{stage}{letter}']:.6g} "
                         f"ioffset={v[f'ioffset_int{stage}{letter}']:.6g} "
                         f"va={v[f'va_int{stage}{letter}']:.6g} "
                         f"cmirror={v[f'cmirror_int{stage}{letter}']:.6g}")
    lines.append(f".model moivo_q moivo_ota n={v['n_q']:.6g} ispec={v['ispec_q']:.6g} "
                 f"ioffset={v['ioffset_q']:.6g} va={v['va_q']:.6g} "
                 f"cmirror={v['cmirror_q']:.6g}")
    lines.append(f".model moivo_neg moivo_ota n={v['n_neg']:.6g} va=1e6 cmirror=0")
    for pool in POOLS:
        lines.append(f".model moivo_pool_{pool} moivo_pool ratio={POOL_RATIO} "
                     f"na={v[f'na_{pool}']:.6g} nb={v[f'nb_{pool}']:.6g} va={v[f'va_{pool}']:.6g} "
                     f"cmirror={v[f'cmirror_{pool}']:.6g} cin={v[f'cin_{pool}']:.6g} "
                     f"cout={v[f'cout_{pool}']:.6g}")
    return "\n".join(lines) + "\n"


def filter_figures(folder, prefix):
    figures = {}
    sweeps = {}
    for band, letter in RANGES.items():
        sweeps[letter] = measure_bench_sweep(folder / f"ac_{letter}.dat")
        figures[f"f0_{prefix}_{letter}_hz"] = sweeps[letter].f0
        figures[f"q_{prefix}_{letter}"] = sweeps[letter].q
    figures[f"shape_{prefix}_db"] = max(sweep.shape_db for sweep in sweeps.values())

    # the main sweeps alone, which lie on the same grid in the model's run and the transistors'
    return figures, {letter: read_sweep(folder / f"ac_{letter}.dat") for letter in sweeps}


def response_difference(model, transistors, f0, q):
    """Largest difference of the five magnitudes, model against transistors, f0/10 to 4 f0."""
    worst = 0.0
    for output, values in model.outputs.items():
        reference = transistors.outputs[output]
        inside = (model.frequency >= f0 / 10) & (model.frequency <= 4 * f0)
        floor = 10 ** (-20 / 20) * (q if output == "bp" else 1)
        ours = 20 * np.log10(np.maximum(np.abs(values[inside]), floor))
        theirs = 20 * np.log10(np.maximum(np.abs(reference[inside]), floor))
        worst = max(worst, float(np.max(np.abs(ours - theirs))))
    return worst


def run(corner):
    figures = {}

    # block runs and fits
    _, passives_log = ngspice(corner, "passives", passives_deck(corner))
    passives = results(corner.folder / "passives", passives_log, ["ix0", "ix1", "ir2"])
    folder, log = ngspice(corner, "blocks", blocks_deck(corner))
    fit = fit_blocks(corner, folder, log, passives)
    cards = corner.folder / "model_parameters.sp"
    cards.write_text(model_cards(corner, fit.values))

    # filter on transistors and on the model, same bench
    transistor_folder, _ = ngspice(corner, "transistors", filter_deck(
        corner, "benches/ac.sp", "Moivo AC response at the middle codes, transistors"))
    model_folder, _ = ngspice(corner, "model", filter_deck(
        corner, "benches/ac.sp", "Moivo AC response at the middle codes, model", cards))
    transistor_figures, transistor_sweeps = filter_figures(transistor_folder, "transistors")
    model_figures, model_sweeps = filter_figures(model_folder, "model")

    errors = {}
    for letter in RANGES.values():
        errors[letter] = 100 * abs(model_figures[f"f0_model_{letter}_hz"]
                                   / transistor_figures[f"f0_transistors_{letter}_hz"] - 1)
        figures[f"f0_err_{letter}_pct"] = errors[letter]
    figures["f0_err_pct"] = max(errors.values())
    figures.update(model_figures)
    figures.update(transistor_figures)
    for letter in RANGES.values():
        figures[f"q_err_{letter}_pct"] = 100 * abs(figures[f"q_model_{letter}"]
                                                   / figures[f"q_transistors_{letter}"] - 1)
        figures[f"response_diff_{letter}_db"] = response_difference(
            model_sweeps[letter], transistor_sweeps[letter],
            figures[f"f0_transistors_{letter}_hz"], figures[f"q_transistors_{letter}"])

    # model distortion at the thd benches' codes
    for band, letter in RANGES.items():
        thd_folder, _ = ngspice(corner, f"model_thd_{letter}", filter_deck(
            corner, f"benches/thd_{letter}.sp", f"Moivo LP distortion, range {letter.upper()}, model",
            cards))
        thd, _ = measure_thd(thd_folder / "thd.dat", THD_FREQUENCY[band])
        figures[f"thd_model_{letter}_dbc"] = thd

    figures.update(fit.figures)
    return figures, fit.values


def main():
    try:
        corner = environment()
        figures, values = run(corner)
    except (MeasureError, ValueError) as error:
        print(f"measure model: {error}", file=sys.stderr)
        return 2

    print(f"model parameters at {corner.name}:")
    for name, value in values.items():
        print(f"  {name}: {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0
