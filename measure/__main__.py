"""Command line: python3 -m measure {ac,codes,thd,rated,host_dc,host_ac,corners,samples,sweeps,...} ..."""

import argparse
import math
import os
import sys
from pathlib import Path

from . import model, rated_records, tables, thd_records
from .benches import measure_ac, measure_codes
from .host import measure_host_ac, measure_host_dc
from .records import collect, gather, statistics, write_samples
from .thd import measure_rated, measure_thd
from .wrdata import MeasureError

EXIT_BAD_DATA = 2


def positive_frequency(text):
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text} is not a positive frequency")
    return value


TABLES = {
    "sweeps": "f0, Q, shape and AP phase error at every F and Q code, into a CSV",
    "noise_density": "LP, BP and HP noise density, into a CSV",
    "noise_top": "integrated LP noise, into a CSV",
    "group_delay": "AP group delay, into a CSV",
    "supply_codes": "VDD current at every F code, into a CSV",
    "rated_inputs": "rated input of LP and BP against frequency and Q code, into a CSV",
}


def names(text):
    words = [word for word in text.split(",") if word]
    if not words:
        raise argparse.ArgumentTypeError("no names given")
    return words


def code(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a code") from None
    if value not in range(8):
        raise argparse.ArgumentTypeError(f"code {value} is outside 0 to 7")
    return value


def codes(text):
    return [code(word) for word in names(text)]


def parse(argv):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", type=Path,
                        help="run folder holding the data (default: $SIGNOFF_DIR)")

    parser = argparse.ArgumentParser(prog="python3 -m measure",
                                     description="Print bench figures as 'name = value'.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("ac", parents=[common], help="ac_a.dat and ac_b.dat")
    commands.add_parser("codes", parents=[common],
                        help="codes_{a,b}_f0..7.dat and codes_{a,b}_q0..7.dat")
    thd = commands.add_parser("thd", parents=[common], help="thd.dat")
    thd.add_argument("--freq", type=positive_frequency, required=True,
                     help="input frequency in Hz")
    thd.add_argument("--name", default="lp_thd_dbc", help="name of the THD figure")
    thd.add_argument("--fund-name", default="lp_fund_mv",
                     help="name of the fundamental figure")

    commands.add_parser("rated", parents=[common], help="rated.dat")
    commands.add_parser("host_dc", parents=[common], help="host_dc.dat")
    commands.add_parser("host_ac", parents=[common],
                        help="{a,b}_base.dat, {a,b}_psrr.dat and the files of each condition")
    commands.add_parser("model", help="command bench model, run under signoff at one corner")

    for name, about in (("corners", "one figure per corner run of a bench"),
                        ("samples", "mean, sigma and extremes over the mismatch samples")):
        record = commands.add_parser(name, help=about)
        record.add_argument("bench_folder", type=Path,
                            help="a bench's folder of a signoff sim, e.g. build/x/spec/ac")
        record.add_argument("figures", nargs="+", help="figure names")
        if name == "samples":
            record.add_argument("--csv", type=Path,
                                help="also write each sample's figures to this file")

    for name, about in TABLES.items():
        table = commands.add_parser(name, help=about)
        table.add_argument("bench_folder", type=Path,
                           help="a bench's folder of a signoff sim, e.g. build/sweeps/spec/sweep")
        table.add_argument("--corners", type=names, required=True,
                           help="corners, with commas between them")
        table.add_argument("--csv", type=Path, required=True, help="the record to write")
        if name in ("noise_density", "noise_top"):
            table.add_argument("--fcode", type=code, required=True, help="F code of the runs")
        if name == "supply_codes":
            table.add_argument("--qcodes", type=codes, required=True,
                               help="Q codes of the runs, with commas between them")
    return parser.parse_args(argv)


def print_records(args):
    if getattr(args, "csv", None) is not None:
        table, failures = collect(args.bench_folder, args.figures, samples=True)
        write_samples(table, args.figures, args.csv)
        if failures:
            raise failures[0]
    else:
        table = gather(args.bench_folder, args.figures, samples=args.command == "samples")
    if args.command == "corners":
        print(" ".join(["run"] + args.figures))
        for run, row in table.items():
            print(" ".join([run] + [f"{row[name]:.5g}" for name in args.figures]))
        return
    print("figure count mean sigma least greatest")
    for name, values in statistics(table, args.figures).items():
        print(" ".join([name, str(values[0])] + [f"{value:.5g}" for value in values[1:]]))


def write_table(args):
    """Write the record, print its summary, and list every value left empty."""
    if args.command == "sweeps":
        table = tables.sweeps(args.bench_folder, args.corners)
        summary = tables.sweep_summary(table)
    elif args.command == "noise_density":
        table = tables.noise_density(args.bench_folder, args.corners, args.fcode)
        summary = []
    elif args.command == "noise_top":
        table = tables.noise_top(args.bench_folder, args.corners, args.fcode)
        summary = [" ".join(tables.NOISE_TOP_HEADER)]
        summary += [" ".join(tables.cell(value) or "-" for value in row) for row in table.rows]
    elif args.command == "group_delay":
        table = tables.group_delays(args.bench_folder, args.corners)
        summary = tables.group_delay_summary(table)
    elif args.command == "rated_inputs":
        table = rated_records.rated_inputs(args.bench_folder, args.corners)
        summary = rated_records.summary(table)
    else:
        table = tables.supply_codes(args.bench_folder, args.corners, args.qcodes)
        summary = [" ".join(tables.SUPPLY_HEADER)]
        summary += [" ".join(tables.cell(value) or "-" for value in row) for row in table.rows]
    table.write(args.csv)

    for line in summary:
        print(line)
    print(f"{args.csv}: {len(table.rows)} rows, {len(table.failures)} failed")
    for failure in table.failures:
        print(f"measure {args.command}: failed: {failure}", file=sys.stderr)
    return EXIT_BAD_DATA if table.failures else 0


def run_folder(args):
    if args.dir is not None:
        return args.dir
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    raise MeasureError(Path("."), "no run folder, give --dir or set SIGNOFF_DIR")


def measure(args):
    folder = run_folder(args)
    if args.command == "ac":
        return measure_ac(folder)
    if args.command == "codes":
        return measure_codes(folder)
    if args.command == "rated":
        return measure_rated(folder / "rated.dat")
    if args.command == "host_dc":
        return measure_host_dc(folder)
    if args.command == "host_ac":
        return measure_host_ac(folder)
    thd_dbc, fundamental = measure_thd(folder / "thd.dat", args.freq)
    return {args.name: thd_dbc, args.fund_name: fundamental * 1e3}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["thd_records"]:
        return thd_records.main(argv[1:])
    args = parse(argv)
    if args.command == "model":
        return model.main()

    # Every figure is computed before any is printed, so failed data prints none.
    try:
        if args.command in ("corners", "samples"):
            print_records(args)
            return 0
        if args.command in TABLES:
            return write_table(args)
        figures = measure(args)
    except MeasureError as error:
        print(f"measure {args.command}: {error}", file=sys.stderr)
        return EXIT_BAD_DATA

    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
