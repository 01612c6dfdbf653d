"""Decks of a command bench: the project's netlists flattened around signoff's cells."""

import re
import subprocess
from pathlib import Path

from .wrdata import MeasureError

ROOT = Path(__file__).resolve().parent.parent

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
DUT_MOIVO = re.compile(r"^(xdut .*)\smoivo\s*$", re.IGNORECASE | re.MULTILINE)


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


def use_model(text):
    """A bench's text with the filter under test taken from the model, moivo_model."""
    return DUT_MOIVO.sub(r"\1 moivo_model", text)


def signoff_spiceinit(folder):
    """signoff's .spiceinit for the run that holds `folder` (the kit's OSDI models and ours)."""
    for parent in Path(folder).resolve().parents:
        if (parent / ".signoff").exists():
            path = parent / "spice" / ".spiceinit"
            if not path.is_file():
                raise MeasureError(path, "signoff's .spiceinit not found")
            return path.read_text()
    raise MeasureError(folder, "not inside a signoff run folder")


def run_deck(folder, deck, spiceinit, minutes):
    """Run one deck in its own folder with ngspice and return the log, which is kept as run.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "run.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(folder / "run.sp", f"ngspice ran over {minutes} minutes") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(folder / "run.log", f"ngspice exited with {result.returncode}")
    return log
