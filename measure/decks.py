# ==============================================================================
# decks.py : block decks run at a corner from a command bench
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

from measure.spice_data import SpiceDataError, read_values

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s", re.IGNORECASE)
CORNER_PARAMS = ("vdd", "dvdd")
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|\berror:|simulation\(s\) aborted|"
                     r"timestep too small|no such (file|vector)", re.IGNORECASE)


class DeckError(RuntimeError):
    """A block deck could not be composed, did not run or printed no figure."""


# ------------------------------------------------------------------------------
# Composition
# ------------------------------------------------------------------------------

def resolve(name, folder, root):
    """Path of an included file, next to the including file or from the root."""
    path = Path(name.strip("\"'"))
    if path.is_absolute():
        candidates = [path]
    else:
        candidates = [folder / path, root / path]
    for candidate in candidates:
        if candidate.is_file():
            return candidate.resolve()
    raise DeckError(f"{name}: included file not found from {folder} or {root}")


def expand(lines, folder, root, seen, cells):
    """lines with every .include of the project inlined, except a cell's own
    file (spice/CELL.spice) where the netlist already holds CELL."""
    expanded = []
    for line in lines:
        match = INCLUDE.match(line)
        if match and Path(match.group(1)).stem.lower() in cells:
            continue
        if match:
            expanded.extend(flatten(resolve(match.group(1), folder, root), root, seen, cells))
        else:
            expanded.append(line.replace("$ROOT", str(root)))
    return expanded


def flatten(path, root, seen=None, cells=frozenset()):
    """Lines of a deck file with its includes inlined (see expand)."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        raise DeckError(f"{path}: included twice")
    seen.add(path)
    return expand(path.read_text().splitlines(), path.parent, root, seen, cells)


def netlist_cells(netlist):
    """Names of the subcircuits that a cell netlist defines, lower case; none
    where the file does not exist yet."""
    path = Path(netlist)
    if not path.is_file():
        return frozenset()
    return frozenset(line.split()[1].lower() for line in path.read_text().splitlines()
                     if line.lower().startswith(".subckt") and len(line.split()) > 1)


def corner_params(lines):
    """Lines with every .param setting of vdd or dvdd removed, because the
    corner header sets them and a deck's own value would override it."""
    kept = []
    for line in lines:
        if PARAM.match(line):
            words = line.split()[1:]
            words = [word for word in words if word.split("=", 1)[0].lower() not in CORNER_PARAMS]
            if not words:
                continue
            line = ".param " + " ".join(words)
        kept.append(line)
    return kept


def compose(deck, header, netlist, root, body=None):
    """A runnable deck: title, corner header, cell netlist, then the deck's
    own lines without its title. body replaces the deck file's lines."""
    root = Path(root).resolve()
    cells = netlist_cells(netlist)
    if body is None:
        deck = Path(deck)
        if not deck.is_absolute():
            deck = root / deck
        lines = flatten(deck, root, cells=cells)[1:]
    else:
        lines = expand(body, root, root, set(), cells)
    title = f"* {Path(str(deck)).stem} at the corner"
    lines = corner_params(lines)
    return "\n".join([title, f".include {header}", f".include {netlist}"] + lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(name, text, folder):
    """Run a composed deck in folder/name and return that folder and its log.

    A run fails on a non-zero exit and on any error line in the log, because
    ngspice carries on after a failed measure."""
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(text)
    with open(work / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log,
                                stderr=subprocess.STDOUT, env=os.environ.copy())
    output = (work / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise DeckError(f"{name}: ngspice exited with {result.returncode}, see {work / 'run.log'}")
    for line in output.splitlines():
        if FAILURE.search(line):
            raise DeckError(f"{name}: {line.strip()} (see {work / 'run.log'})")
    return work, output


def figures(work, names):
    """Figures printed as 'name = value' in a run's log."""
    try:
        return read_values(Path(work) / "run.log", names)
    except SpiceDataError as error:
        raise DeckError(str(error)) from None
