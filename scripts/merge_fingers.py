#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py : parallel transistor fingers of an extracted netlist as one
# ==============================================================================
# Magic writes every finger of a drawn transistor as its own instance. Fingers
# with the same model, size, gate and body between the same two nets are one
# transistor, so they are written as one instance with m and mult equal to the
# number of fingers: ngspice then evaluates the model once, and the kit scales
# the mismatch by the square root of l w mult as for the drawn device. Junction
# areas and perimeters are kept per net, so each net keeps its diffusion.
# Every other line is copied unchanged.

import argparse
import re
import sys

JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)$")


class NetlistError(Exception):
    pass


def spice_number(text):
    """A SPICE number, with its scale suffix (Magic writes 1.27k for a long perimeter)."""
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE[match.group(2)]


def join_continuations(lines):
    joined = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line.rstrip("\n")))
    return joined


def parse_transistor(number, line):
    """(name, drain, gate, source, body, model, params) of a kit transistor, else None."""
    fields = line.split()
    if not fields or fields[0][0] not in "Xx" or len(fields) < 6:
        return None
    model = fields[5]
    if not model.startswith("sky130_fd_pr__") or "fet" not in model:
        return None
    params = {}
    for item in fields[6:]:
        key, equals, value = item.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"line {number}: parameter '{item}' is not key=value")
        try:
            spice_number(value)
        except ValueError:
            raise NetlistError(f"line {number}: parameter '{item}' is not a number") from None
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"line {number}: transistor without {key}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], model, params


def merge_group(fingers):
    name, drain, gate, source, body, model, first = fingers[0]
    if len(fingers) == 1:
        return fingers[0]
    totals = dict.fromkeys(JUNCTION, 0.0)
    count = 0
    for _, finger_drain, _, _, _, _, params in fingers:
        copies = spice_number(params.get("m", "1"))
        if spice_number(params.get("mult", str(copies))) != copies:
            raise NetlistError(f"{name}: m and mult differ, so the fingers can't be joined")
        count += copies
        swapped = finger_drain != drain
        for key in JUNCTION:
            if key in params:
                other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key]
                totals[other if swapped else key] += spice_number(params[key]) * copies
    merged = {key: value for key, value in first.items() if key not in JUNCTION + ("m", "mult")}
    for key in JUNCTION:
        if key in first:
            merged[key] = f"{totals[key] / count:.6g}"
    merged["m"] = f"{count:g}"
    merged["mult"] = f"{count:g}"
    return name, drain, gate, source, body, model, merged


def group_key(device):
    _, drain, gate, source, body, model, params = device
    sizes = tuple(sorted((key, value) for key, value in params.items()
                         if key not in JUNCTION + ("m", "mult")))
    return frozenset((drain, source)), gate, body, model, sizes


def merge(text):
    """The netlist with parallel fingers merged, and the device counts before and after."""
    out = []
    groups = None
    before = after = 0
    for number, line in join_continuations(text.splitlines()):
        lower = line.strip().lower()
        if lower.startswith(".subckt"):
            if groups is not None:
                raise NetlistError(f"line {number}: .subckt inside a .subckt")
            groups = {}
            out.append(line)
            continue
        if lower.startswith(".ends"):
            if groups is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            for fingers in groups.values():
                device = merge_group(fingers)
                name, drain, gate, source, body, model, params = device
                out.append(" ".join([name, drain, gate, source, body, model]
                                    + [f"{key}={value}" for key, value in params.items()]))
                after += 1
            groups = None
            out.append(line)
            continue
        device = parse_transistor(number, line)
        if device is None:
            out.append(line)
            continue
        if groups is None:
            raise NetlistError(f"line {number}: transistor outside a .subckt")
        before += 1
        groups.setdefault(group_key(device), []).append(device)
    if groups is not None:
        raise NetlistError("the last .subckt has no .ends")
    if before == 0:
        raise NetlistError("no transistor found")
    return "\n".join(out) + "\n", before, after


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        merged, before, after = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {args.netlist}: {error}", file=sys.stderr)
        return 1
    header = (f"* Generated by scripts/merge_fingers.py from {args.netlist}: "
              f"{before} transistor fingers written as {after} instances\n")
    with open(args.output, "w") as handle:
        handle.write(header + merged)
    print(f"{args.output}: {before} fingers as {after} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
