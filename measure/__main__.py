"""Command line: python3 -m measure {ac,codes,thd,corners,samples,model,thd_records} ..."""

import argparse
import math
import os
import sys
from pathlib import Path

from . import model, thd_records
from .benches import measure_ac, measure_codes
from .records import gather, statistics
from .thd import measure_thd
from .wrdata import MeasureError

EXIT_BAD_DATA = 2


def positive_frequency(text):
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text} is not a positive frequency")
    return value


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

    commands.add_parser("model", help="command bench model, run under signoff at one corner")

    for name, about in (("corners", "one figure per corner run of a bench"),
                        ("samples", "mean, sigma and extremes over the mismatch samples")):
        record = commands.add_parser(name, help=about)
        record.add_argument("bench_folder", type=Path,
                            help="a bench's folder of a signoff sim, e.g. build/x/spec/ac")
        record.add_argument("figures", nargs="+", help="figure names")
    return parser.parse_args(argv)


def print_records(args):
    table = gather(args.bench_folder, args.figures, samples=args.command == "samples")
    if args.command == "corners":
        print(" ".join(["run"] + args.figures))
        for run, row in table.items():
            print(" ".join([run] + [f"{row[name]:.5g}" for name in args.figures]))
        return
    print("figure count mean sigma least greatest")
    for name, values in statistics(table, args.figures).items():
        print(" ".join([name, str(values[0])] + [f"{value:.5g}" for value in values[1:]]))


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
        figures = measure(args)
    except MeasureError as error:
        print(f"measure {args.command}: {error}", file=sys.stderr)
        return EXIT_BAD_DATA

    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
