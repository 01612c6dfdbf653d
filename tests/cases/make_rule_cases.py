#!/usr/bin/env python3
"""Small GDS cases for scripts/kit_rules.py, one rule at a time."""

import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def tie(self, x, y, contact=True):
        self.box(ACTIV, x, y, x + 1, y + 1)
        self.box(PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)
        if contact:
            self.box(CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)

    def nplus(self, x0, y0, x1, y1):
        self.box(ACTIV, x0, y0, x1, y1)

    def pair(self, layer, wide, narrow, space, run):
        """A line of width wide and, space beside it, a line of width narrow, both run long."""
        self.box(METAL[layer], 0, 0, wide, run)
        self.box(METAL[layer], wide + space, 0, wide + space + narrow, run)

    def write(self, path):
        self.layout.write(str(path))


def lu_case(distances, contact=True, nwell=False):
    """A tie at x 0 to 1 and 1 um N+ squares whose far edges lie each distance from it,
    the first to the right, the next to the left and so on."""
    case = Case()
    case.tie(0, 0, contact)
    for index, distance in enumerate(distances):
        x = distance if index % 2 == 0 else -distance
        case.nplus(x, 0, x + 1, 1)
        if nwell:
            case.box(NWELL, x - 0.5, -0.5, x + 1.5, 1.5)
    return case


# the neighbour of each wide line, at least the layer's minimum width
NARROW = {"Metal1": 0.16, **{f"Metal{n}": 0.2 for n in range(2, 6)}, "TopMetal2": 2.0}

# Parallel runs of the wide-line rules: width of the wide line, run, violating and inside spaces
SPACING = {
    "M1.e": ("Metal1", 0.5, 3.0, 0.20, 0.23),
    "M1.f": ("Metal1", 12.0, 12.0, 0.50, 0.61),
    **{f"M{n}.e": (f"Metal{n}", 0.5, 3.0, 0.22, 0.25) for n in range(2, 6)},
    **{f"M{n}.f": (f"Metal{n}", 12.0, 12.0, 0.50, 0.61) for n in range(2, 6)},
    "TM2.bR": ("TopMetal2", 6.0, 60.0, 4.50, 5.10),
}


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cases = {}

    def keep(name, case):
        path = folder / f"{name}.gds"
        case.write(path)
        cases[name] = path

    # clean: a tied N+ area and every wide line at a legal space
    clean = lu_case([10])
    x = 20
    for rule, (layer, wide, run, _, inside) in SPACING.items():
        clean.box(METAL[layer], x, 0, x + wide, run)
        clean.box(METAL[layer], x + wide + inside + 0.2, 0, x + wide + inside + 0.2 + NARROW[layer], run)
        x += wide + 10
    keep("clean", clean)

    # LU.b
    keep("lu_inside", lu_case([19.9]))
    keep("lu_outside", lu_case([20.1]))
    keep("lu_worst_last", lu_case([6, 22]))
    keep("lu_worst_first", lu_case([22, 6]))
    keep("lu_uncontacted", lu_case([5], contact=False))
    keep("lu_in_nwell", lu_case([40], nwell=True))

    # An N+ strip from 4 um to 39 um of the tie. The kit's deck flags an N+ area only when no part
    # of it is within 20 um, so it passes this one.
    long_strip = Case()
    long_strip.tie(0, 0)
    long_strip.nplus(5, 0, 40, 1)
    keep("lu_long_strip", long_strip)

    # wide-line spaces
    for rule, (layer, wide, run, outside, inside) in SPACING.items():
        for label, space in (("outside", outside), ("inside", inside)):
            case = Case()
            case.pair(layer, wide, NARROW[layer], space, run)
            keep(f"{rule}_{label}", case)

    # Metal1 at 0.20 um over a run of 0.9 um only, which the rule allows
    short = Case()
    short.pair("Metal1", 0.5, 0.16, 0.20, 0.9)
    keep("M1.e_short_run", short)

    # the least of two spaces, in both orders
    for name, spaces in (("m2_least_last", (0.30, 0.25)), ("m2_least_first", (0.25, 0.30))):
        case = Case()
        case.box(METAL["Metal2"], 0, 0, 0.5, 3)
        case.box(METAL["Metal2"], 0.5 + spaces[0], 0, 0.5 + spaces[0] + 0.2, 3)
        case.box(METAL["Metal2"], 10, 0, 10.5, 3)
        case.box(METAL["Metal2"], 10.5 + spaces[1], 0, 10.5 + spaces[1] + 0.2, 3)
        keep(name, case)

    # a notch of 0.22 um in one Metal2 polygon, beside its 0.5 um arm
    notch = Case()
    notch.box(METAL["Metal2"], 0, 0, 0.5, 3)
    notch.box(METAL["Metal2"], 0.72, 0, 0.92, 3)
    notch.box(METAL["Metal2"], 0, 3, 0.92, 3.5)
    keep("m2_notch", notch)

    garbled = folder / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03not a stream file\n" * 4)
    cases["garbled"] = garbled
    return cases


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_rule_cases.py FOLDER")
    for name, path in write_cases(sys.argv[1]).items():
        print(name, path)
