"""LP distortion against amplitude and frequency, on the fitted model and on the transistors."""

import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .netlist import ROOT, flatten, run_deck, signoff_spiceinit, subckt_names, use_model
from .thd import measure_thd
from .wrdata import MeasureError

AMPLITUDES_MVPP = (50, 100, 150, 200, 250, 300, 350, 400)
FREQUENCY_DIVISORS = (10, 6, 4, 3, 2)
AMPLITUDE_DIVISOR = 4
FREQUENCY_AMPLITUDE_MVPP = 100
CODES = (4, 7)
SPOT_CORNER = "tt"
SETTLE_PERIODS = 8
MEASURE_PERIODS = 8
POINTS_PER_PERIOD = 200
NGSPICE_MINUTES = 30

HEADER_KEEP = re.compile(r"^\s*\.(temp|param|option)\b", re.IGNORECASE)
FIELDS = ("source", "corner", "range", "fcode", "frequency_hz", "amplitude_vpp", "thd_dbc")


def nominal_f0(band, fcode):
    return (fcode + 1) * 1e3 * (10 if band else 1)


def bench(band, fcode, frequency, amplitude_vpp):
    """The fixture of every bench with a sine on VIN; LP less VREF is written to thd.dat."""
    period = 1 / frequency
    stop = (SETTLE_PERIODS + MEASURE_PERIODS) * period
    step = period / POINTS_PER_PERIOD
    return "\n".join([
        f".param range={band} fcode={fcode} qcode=1",
        ".include benches/pins.sp",
        "vpd pd_s 0 0",
        f"vsig sig 0 dc {{vref}} sin({{vref}} {amplitude_vpp / 2000:.6g} {frequency:.6g})",
        "rsig sig vin 10k",
        ".control",
        "save lp vref",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        "let lp = v(lp) - v(vref)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata thd.dat lp",
        ".endc",
        ".end",
    ]) + "\n"


def deck(run, source, body):
    """A deck for one point: the model alone needs no kit models, the transistors need all."""
    header = run / "header.spice"
    cells = run / "cells.spice"
    parameters = run / "model_parameters.sp"
    for path in (header, cells, parameters):
        if not path.is_file():
            raise MeasureError(path, "file not found (run the model bench first)")
    bench_file = run / f"thd_bench_{source}.sp"
    bench_file.write_text("Moivo LP distortion point\n" + body)
    if source == "model":
        lines = [line for line in header.read_text().splitlines() if HEADER_KEEP.match(line)]
        text = flatten(bench_file, {"moivo"}, skip_includes={"ip/moivo.sp"})
        lines += [f".include {ROOT / 'model' / 'moivo_model.sp'}", f".include {parameters}"]
        text = use_model(text)
    else:
        lines = [f".include {header}", f".include {cells}"]
        text = flatten(bench_file, subckt_names(cells))
    body_lines = text.splitlines()[1:]
    return "\n".join([f"Moivo LP distortion, {source}"] + lines + body_lines) + "\n"


def simulate(point):
    run, folder, text, frequency = point
    try:
        run_deck(folder, text, signoff_spiceinit(run), NGSPICE_MINUTES)
        thd, _ = measure_thd(folder / "thd.dat", frequency)
    except MeasureError as error:
        return None, str(error)
    return thd, None


def points(root, corners):
    for corner in corners:
        run = (root / "spec" / "model" / corner).resolve()
        for band in (0, 1):
            for fcode in CODES:
                f0 = nominal_f0(band, fcode)
                grid = {(f0 / AMPLITUDE_DIVISOR, amplitude) for amplitude in AMPLITUDES_MVPP}
                grid |= {(f0 / divisor, FREQUENCY_AMPLITUDE_MVPP) for divisor in FREQUENCY_DIVISORS}
                sources = [("model", grid)]
                if corner == SPOT_CORNER:
                    sources.append(("transistors", {(f0 / AMPLITUDE_DIVISOR, amplitude)
                                                    for amplitude in AMPLITUDES_MVPP}))
                for source, pairs in sources:
                    for frequency, amplitude in sorted(pairs):
                        name = f"thd_{source}_r{band}_f{fcode}_{frequency:.0f}hz_{amplitude}mv"
                        text = deck(run, source, bench(band, fcode, frequency, amplitude))
                        yield (source, corner, band, fcode, frequency, amplitude), \
                            (run, run / name, text, frequency)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure thd_records")
    parser.add_argument("root", type=Path, help="out folder of a signoff sim of bench model")
    parser.add_argument("--corners", default="tt,slow_cold,fast_hot")
    parser.add_argument("--out", type=Path, required=True, help="CSV to write")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    try:
        work = list(points(args.root, args.corners.split(",")))
    except MeasureError as error:
        print(f"measure thd_records: {error}", file=sys.stderr)
        return 2
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(simulate, [point for _, point in work]))

    failures = 0
    args.out.parent.mkdir(parents=True, exist_ok=True)
    with args.out.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for (key, _), (thd, fault) in zip(work, outcomes):
            source, corner, band, fcode, frequency, amplitude = key
            if fault is not None:
                failures += 1
                print(f"failed: {fault}", file=sys.stderr)
            writer.writerow([source, corner, band, fcode, f"{frequency:.6g}", amplitude / 1000,
                             "" if thd is None else f"{thd:.3f}"])
    print(f"{len(work)} points, {failures} failed, written to {args.out}")
    return 1 if failures else 0
