"""Reader for ngspice raw files (binary or ASCII, real data)."""

from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


def read_raw(path):
    """Return {vector name (lower case): numpy array} of the first plot in an ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such file")
    blob = path.read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        line = blob[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            if count <= 0:
                raise RawFileError(f"{path}: no variable count before the variable list")
            for _ in range(count):
                end = blob.find(b"\n", position)
                fields = blob[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line.split(":")[0]
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()
    if "complex" in header.get("flags", ""):
        raise RawFileError(f"{path}: complex data is not read here")
    try:
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: no point count in the header")
    if kind == "Binary":
        data = np.frombuffer(blob, dtype="<f8", count=points * len(names), offset=position)
        if data.size != points * len(names):
            raise RawFileError(f"{path}: {data.size} values where {points * len(names)} were expected")
        data = data.reshape(points, len(names))
    else:
        tokens = blob[position:].decode("ascii", errors="replace").split()
        values = []
        index = 0
        try:
            for _ in range(points):
                index += 1
                row = [float(tokens[index])]
                index += 1
                for _ in range(len(names) - 1):
                    row.append(float(tokens[index]))
                    index += 1
                values.append(row)
        except (IndexError, ValueError):
            raise RawFileError(f"{path}: ASCII data ends early or holds a garbled number")
        data = np.array(values)
    if points < 2:
        raise RawFileError(f"{path}: only {points} points")
    return {name: data[:, column].copy() for column, name in enumerate(names)}
