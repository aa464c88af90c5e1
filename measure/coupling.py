# ==============================================================================
# coupling.py : wiring capacitance between nets of an extracted netlist
# ==============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

from measure.spice_data import SpiceDataError

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)f?$")


def parse_value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise SpiceDataError(f"capacitance {text!r} is not a number")
    value = float(match.group(1)) * SCALE[match.group(2)]
    if not math.isfinite(value):
        raise SpiceDataError(f"capacitance {text!r} is not finite")
    return value


def logical_lines(path):
    """Lines of a SPICE file with continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise SpiceDataError(f"{path}: no such file")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def subcircuit_lines(path, cell):
    """Ports of subcircuit `cell` and its element lines, each split into words."""
    ports, elements = None, []
    inside = False
    for line in logical_lines(path):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                ports = words[2:]
        elif keyword == ".ends":
            inside = False
        elif inside:
            elements.append(words)
    if ports is None:
        raise SpiceDataError(f"{path}: no subcircuit {cell}")
    return ports, elements


def read_capacitors(path, cell):
    """Return [(net, net, farads)] of the C lines in subcircuit `cell`, with
    continuation lines joined and net names in upper case."""
    capacitors = []
    for words in subcircuit_lines(path, cell)[1]:
        if words[0].lower().startswith("c"):
            if len(words) < 4:
                raise SpiceDataError(f"{path}: garbled capacitor line {' '.join(words)!r}")
            capacitors.append((words[1].upper(), words[2].upper(), parse_value(words[3])))
    return capacitors


def coupling(capacitors, net, others):
    """Total capacitance in farads between `net` and any net of `others`.

    Every extracted net carries some capacitance, so a name that no capacitor
    touches is taken as misspelt or missing and fails rather than reading 0."""
    net = net.upper()
    others = {other.upper() for other in others}
    present = {a for a, _, _ in capacitors} | {b for _, b, _ in capacitors}
    missing = sorted(({net} | others) - present)
    if missing:
        raise SpiceDataError(f"no capacitor touches {', '.join(missing)}")
    return sum(value for a, b, value in capacitors
               if (a == net and b in others) or (b == net and a in others))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--net", action="append", required=True,
                        help="NAME=NET:OTHER,OTHER; prints NAME_ff")
    parser.add_argument("--worst", help="also print the largest as WORST_ff")
    args = parser.parse_args(argv)

    try:
        capacitors = read_capacitors(args.netlist, args.cell)
    except SpiceDataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figures = {}
    for item in args.net:
        name, _, pair = item.partition("=")
        net, _, others = pair.partition(":")
        if not (name and net and others):
            parser.error(f"--net {item!r} is not NAME=NET:OTHER,OTHER")
        try:
            figures[name] = 1e15 * coupling(capacitors, net, others.split(","))
        except SpiceDataError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"{name}_ff = {figures[name]:.4g}")
    if args.worst:
        print(f"{args.worst}_ff = {max(figures.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
