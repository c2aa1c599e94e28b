"""Reader for ngspice wrdata tables written with wr_singlescale and wr_vecnames."""

import math
import os
from pathlib import Path

import numpy as np


class TableError(Exception):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise TableError("SIGNOFF_DIR is not set; run this as a signoff post script or pass a file")
    return Path(folder)


def read_table(path, names, complex_values=False):
    """Return (scale, {name: column}) for the named vectors.

    A complex vector takes two columns (real, imaginary) under one name.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise TableError(f"{path}: fewer than two data rows")
    header = [name.lower() for name in lines[0].split()]

    width = 2 if complex_values else 1
    columns = {}
    for name in names:
        found = [index for index, field in enumerate(header) if field == name.lower()]
        if len(found) != width or (width == 2 and found[1] != found[0] + 1):
            raise TableError(f"{path}: expected {width} column(s) named {name}, header is {lines[0].strip()!r}")
        columns[name] = found[0]

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise TableError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: not a number in {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: value is not finite")
        rows.append(values)
    data = np.array(rows)

    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise TableError(f"{path}: the scale column does not rise strictly")
    vectors = {}
    for name, index in columns.items():
        if complex_values:
            vectors[name] = data[:, index] + 1j * data[:, index + 1]
        else:
            vectors[name] = data[:, index]
    return scale, vectors
