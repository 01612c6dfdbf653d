"""Decks of a command bench: the project's netlists flattened around signoff's cells."""

import re
from pathlib import Path

from .wrdata import MeasureError

ROOT = Path(__file__).resolve().parent.parent

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


def subckt_names(path):
    """Names of the subcircuits that a netlist defines."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(path, f"can't be read ({error.strerror})") from None
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def flatten(path, drop=(), seen=None, skip_includes=()):
    """Text of `path` with its includes inlined and the subcircuits named in `drop` left out.

    Includes are taken from the project's root, as signoff takes them, except those named in
    `skip_includes`, which are left out whole. A subcircuit is kept once.
    """
    path = ROOT / path
    seen = set() if seen is None else seen
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(path, f"can't be read ({error.strerror})") from None

    out = []
    skipping = False
    for line in lines:
        if skipping:
            skipping = not ENDS.match(line)
            continue
        include = INCLUDE.match(line)
        if include:
            if include.group(1) not in skip_includes:
                out.append(flatten(include.group(1), drop, seen, skip_includes))
            continue
        subckt = SUBCKT.match(line)
        if subckt:
            name = subckt.group(1).lower()
            if name in drop or name in seen:
                skipping = True
                continue
            seen.add(name)
        out.append(line)
    return "\n".join(out)


def body_lines(path, subckt):
    """Instance lines of one subcircuit, each continuation joined to its line."""
    text = (ROOT / path).read_text()
    lines = []
    inside = False
    for line in text.splitlines():
        match = SUBCKT.match(line)
        if match:
            inside = match.group(1).lower() == subckt
            continue
        if not inside:
            continue
        if ENDS.match(line):
            break
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(path, f"{subckt} starts with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    if not lines:
        raise MeasureError(path, f"no subcircuit {subckt} with instances")
    return lines
