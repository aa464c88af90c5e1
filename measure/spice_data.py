# ==============================================================================
# spice_data.py : readers of ngspice output files
# ==============================================================================

import math
from pathlib import Path

import numpy as np


class SpiceDataError(ValueError):
    """An ngspice output file is missing, empty or garbled."""


# ------------------------------------------------------------------------------
# wrdata tables
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Read a file written by `wrdata path v1 v2 ...` (with `set wr_singlescale`
    and `set wr_vecnames`) and return {'time' or scale name: array, name: array}.

    `names` lists the vectors expected after the scale, in order."""
    path = Path(path)
    if not path.is_file():
        raise SpiceDataError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceDataError(f"{path}: no data rows")

    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise SpiceDataError(f"{path}: header has {len(header)} columns, expected {len(names) + 1}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SpiceDataError(f"{path}:{number}: {len(fields)} columns, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise SpiceDataError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise SpiceDataError(f"{path}:{number}: value is not finite")
        rows.append(values)

    table = np.array(rows)
    data = {header[0]: table[:, 0]}
    for index, name in enumerate(names, start=1):
        data[name] = table[:, index]
    return data


# ------------------------------------------------------------------------------
# name = value lines
# ------------------------------------------------------------------------------

def read_values(path, names):
    """Read 'name = number' lines and return {name: float} for every name asked.

    A missing name, a repeated one or a value that is not a finite number fails."""
    path = Path(path)
    if not path.is_file():
        raise SpiceDataError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if "=" not in line:
            continue
        name, _, text = line.partition("=")
        name = name.strip()
        if name not in names:
            continue
        if name in found:
            raise SpiceDataError(f"{path}:{number}: {name} given twice")
        try:
            value = float(text.split()[0])
        except (ValueError, IndexError):
            raise SpiceDataError(f"{path}:{number}: {name} has no number") from None
        if not math.isfinite(value):
            raise SpiceDataError(f"{path}:{number}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceDataError(f"{path}: missing {', '.join(missing)}")
    return found
