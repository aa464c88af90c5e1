#!/usr/bin/env python3
# ==============================================================================
# staircase.py : input PWL lines for the stage and gain decks
# ==============================================================================

import argparse

PERIOD = 50.0     # ns, one conversion
FIRST = 12.5      # ns, tick 0 of the first conversion after reset
CHANGE = 28.0     # ns into a conversion, after the sample and before the next track
EDGE = 0.1        # ns


def levels(kind):
    if kind == "stage":
        steps = [-0.49 + k * 0.98 / 32 for k in range(33)]
        return [steps[0], steps[0]] + steps
    centres = [-0.25, 0.0, 0.25]
    steps = [c + d for c in centres for d in (-0.03, 0.0, 0.03)]
    return [steps[0], steps[0]] + steps


def pwl(values, sign):
    points = [(0.0, 0.9 + sign * values[0] / 2)]
    for index in range(1, len(values)):
        at = FIRST + (index - 1) * PERIOD + CHANGE
        points.append((at, 0.9 + sign * values[index - 1] / 2))
        points.append((at + EDGE, 0.9 + sign * values[index] / 2))
    return " ".join(f"{t:.3f}n {v:.6f}" for t, v in points)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["stage", "gain"])
    args = parser.parse_args()
    values = levels(args.kind)
    for name, sign in (("VINP", 1), ("VINN", -1)):
        text = pwl(values, sign)
        words = text.split(" ")
        lines = [" ".join(words[i:i + 8]) for i in range(0, len(words), 8)]
        print(f"V{name} {name}_SRC 0 PWL(" + lines[0])
        for line in lines[1:]:
            print("+ " + line)
        print("+ )")
    end = FIRST + len(values) * PERIOD
    print(f"* {len(values)} conversions, the last residue falls before {end:.1f} ns")


if __name__ == "__main__":
    main()
