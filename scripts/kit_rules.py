#!/usr/bin/env python3
"""Measure the IHP SG13G2 rules LU.b and the wide-metal spacing on GDS files."""

import argparse
import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech"
LAYER_FILE = KIT / "sg13g2.lyp"
RULE_FILE = KIT / "drc/rule_decks/sg13g2_tech_default.json"

FEOL_LAYERS = ("Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
               "Cont.drawing")

# name, layer, rule key in the kit's table (value, _w for the width, _cr for the run)
SPACING_RULES = [
    ("M1.e", "Metal1", "M1_e"),
    ("M1.f", "Metal1", "M1_f"),
    *[(f"M{n}.{x}", f"Metal{n}", f"Mn_{x}") for n in range(2, 6) for x in ("e", "f")],
    ("TM2.bR", "TopMetal2", "TM2_bR"),
]

# The kit draws its own limits with an octagon. We use a 64-gon inside the circle, which can
# overstate a distance by 0.12 % but never understates it.
CIRCLE_POINTS = 64


class RuleInputError(Exception):
    pass


def read_layers(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleInputError(f"layer file {path}: {error}")
    layers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        layers[name.strip()] = (int(layer), int(datatype))
    needed = list(FEOL_LAYERS) + sorted({f"{layer}.drawing" for _, layer, _ in SPACING_RULES})
    missing = [name for name in needed if name not in layers]
    if missing:
        raise RuleInputError(f"layer file {path} has no section for {', '.join(missing)}")
    return layers


def read_rules(path):
    try:
        table = json.loads(Path(path).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RuleInputError(f"rule file {path}: {error}")
    keys = ["LU_b"] + [key + suffix for _, _, key in SPACING_RULES for suffix in ("", "_w", "_cr")]
    missing = [key for key in keys if key not in table]
    if missing:
        raise RuleInputError(f"rule file {path} has no value for {', '.join(missing)}")
    return {key: float(table[key]) for key in keys}


def read_gds(path):
    if not Path(path).is_file():
        raise RuleInputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleInputError(f"{path}: unreadable ({error})")
    tops = layout.top_cells()
    if not tops:
        raise RuleInputError(f"{path}: no top cell")
    return layout, tops


def flat(layout, top, layers, name):
    index = layout.find_layer(*layers[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def tie_distance(layout, top, layers):
    """Largest distance (um) from any point of N+ Activ outside NWell to a contacted ptap."""
    activ = flat(layout, top, layers, "Activ.drawing")
    psd = flat(layout, top, layers, "pSD.drawing")
    nsd_block = flat(layout, top, layers, "nSD.block")
    nwell = flat(layout, top, layers, "NWell.drawing")
    pwell_block = flat(layout, top, layers, "PWell.block")
    cont = flat(layout, top, layers, "Cont.drawing")

    chip = db.Region(top.bbox().enlarged(1000, 1000))
    pwell = chip - nwell - pwell_block
    nplus = (activ - (psd + nsd_block)) & pwell
    ptap = ((activ & psd) & pwell).interacting(cont)
    count = nplus.count()
    if nplus.is_empty():
        return 0.0, count
    if ptap.is_empty():
        return math.inf, count

    def covered(distance):
        return (nplus - ptap.minkowski_sum(circle(distance))).is_empty()

    low, high = 0, 1000
    span = max(top.bbox().width(), top.bbox().height()) * 2
    while not covered(high):
        if high > span:
            return math.inf, count
        low, high = high, high * 2
    step = max(1, round(0.002 / layout.dbu))
    while high - low > step:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high * layout.dbu, count


def least_wide_space(layout, top, layers, layer, width, run, value):
    """Least space (um) beside a part wider than width over a parallel run above run."""
    metal = flat(layout, top, layers, f"{layer}.drawing")
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return math.inf
    wide_edges = wide.edges()

    # The kit's deck separates the metal from its wide part, which misses a notch in one polygon,
    # so every space and notch is taken here and kept where one side is a wide edge.
    search = round(10 * value / layout.dbu)
    projection = round((run + 0.001) / layout.dbu)
    pairs = metal.space_check(search, False, db.Region.Euclidian, None, projection, None)
    distances = [pair.distance() for pair in pairs.each()
                 if not (db.Edges([pair.first, pair.second]) & wide_edges).is_empty()]
    return min(distances) * layout.dbu if distances else math.inf


def figure(value):
    return "inf" if math.isinf(value) else f"{value:.3f}"


def check(path, layers, rules):
    layout, tops = read_gds(path)
    violations = []
    print(f"# {path}")
    for top in tops:
        distance, count = tie_distance(layout, top, layers)
        print(f"{top.name}.LU.b_nplus_areas = {count}")
        print(f"{top.name}.LU.b_distance_um = {figure(distance)}")
        print(f"{top.name}.LU.b_rule_um = {rules['LU_b']:g}")
        if distance > rules["LU_b"]:
            violations.append(f"{top.name} LU.b: {figure(distance)} um from a substrate tie")

        for name, layer, key in SPACING_RULES:
            value = rules[key]
            space = least_wide_space(layout, top, layers, layer, rules[key + "_w"],
                                     rules[key + "_cr"], value)
            print(f"{top.name}.{name}_space_um = {figure(space)}")
            print(f"{top.name}.{name}_rule_um = {value:g}")
            if space < value - 1e-9:
                violations.append(f"{top.name} {name}: {figure(space)} um beside a wide {layer} line")
    return violations


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--layers", default=str(LAYER_FILE), help="KLayout layer properties of the kit")
    parser.add_argument("--rules", default=str(RULE_FILE), help="the kit's DRC rule values (JSON)")
    arguments = parser.parse_args()

    try:
        layers = read_layers(arguments.layers)
        rules = read_rules(arguments.rules)
        violations = []
        for path in arguments.gds:
            violations += check(path, layers, rules)
    except RuleInputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for violation in violations:
        print(f"violation: {violation}")
    print(f"kit_rules_violations = {len(violations)}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
