#!/usr/bin/env python3
# ==============================================================================
# staircase.py : input and decision PWL lines for the stage decks
# ==============================================================================

import argparse

PERIOD = 50.0     # ns, one conversion
FIRST = 12.5      # ns, tick 0 of the first conversion after reset
CHANGE = 28.0     # ns into a conversion, after the sample and before the next track
DECIDE = 20.3     # ns into a conversion (tick 6.5), where the comparators have decided
EDGE = 0.1        # ns
WARMUP = 2
THRESHOLDS = [-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125]
MARGIN = 0.002    # V, least distance of a level from a threshold
MEMORY_LEVEL = 0.03


def levels(kind):
    if kind == "stage":
        # both ends of full scale, and 31 levels 30 mV apart, which keeps every
        # level 2.5 mV or more from a threshold
        steps = [-0.5] + [k * 0.03 for k in range(-15, 16)] + [0.5]
    elif kind == "model":
        # both ends and seven levels 42.5 mV or more from a threshold, whose
        # residues alternate in sign, so an offset of a comparator cannot
        # change a decision
        steps = [-0.5, -0.42, -0.23, -0.145, 0.02, 0.105, 0.27, 0.42, 0.5]
    elif kind == "memory":
        # one level after itself, after the top of the full scale (D = +3) and
        # after the bottom (D = -3), then after itself again
        steps = [MEMORY_LEVEL, 0.5, MEMORY_LEVEL, -0.5, MEMORY_LEVEL, MEMORY_LEVEL]
    else:
        # each decision centre with the same two offsets, so the residue does
        # not correlate with D
        steps = [c + d for c in (-0.25, 0.0, 0.25) for d in (-0.03, 0.03)]
    for level in steps:
        if min(abs(level - t) for t in THRESHOLDS) < MARGIN:
            raise ValueError(f"level {level:+.4f} V lies within {MARGIN * 1e3:.0f} mV of a threshold")
    return [steps[0]] * WARMUP + steps


def decision(level):
    return [1 if level > t else 0 for t in THRESHOLDS]


def pwl(values, value_at, change):
    """PWL points holding value_at(values[k]) from conversion k's change time."""
    points = [(0.0, value_at(values[0]))]
    for index in range(1, len(values)):
        at = FIRST + (index - 1) * PERIOD + change
        points.append((at, value_at(values[index - 1])))
        points.append((at + EDGE, value_at(values[index])))
    return " ".join(f"{t:.3f}n {v:.6f}" for t, v in points)


def source_lines(name, node, text):
    words = text.split(" ")
    lines = [" ".join(words[i:i + 8]) for i in range(0, len(words), 8)]
    return [f"V{name} {node} 0 PWL(" + lines[0]] + ["+ " + line for line in lines[1:]] + ["+ )"]


def input_lines(values):
    """PWL sources of VINP and VINN holding each level for one conversion."""
    lines = []
    for name, sign in (("VINP", 1), ("VINN", -1)):
        text = pwl(values, lambda v, s=sign: 0.9 + s * v / 2, CHANGE)
        lines += source_lines(name, f"{name}_SRC", text)
    return lines


def source(name, node, text):
    print("\n".join(source_lines(name, node, text)))


def main():
    parser = argparse.ArgumentParser(description="Input and decision PWL lines")
    parser.add_argument("kind", choices=["stage", "gain", "model", "memory"])
    args = parser.parse_args()
    values = levels(args.kind)
    print("\n".join(input_lines(values)))
    if args.kind in ("gain", "memory"):
        # decisions of conversion k follow its sample, with {vdd} as the high level
        for bit in range(6):
            text = pwl(values, lambda v, b=bit: float(decision(v)[b]), PERIOD + DECIDE)
            text = " ".join(w if w.endswith("n") else ("{vdd}" if w == "1.000000" else "0")
                            for w in text.split(" "))
            source(f"D{bit}", f"D{bit}_SRC", text)
    end = FIRST + len(values) * PERIOD
    print(f"* {len(values)} conversions, the last residue falls before {end:.1f} ns")


if __name__ == "__main__":
    main()
