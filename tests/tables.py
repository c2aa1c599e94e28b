"""wrdata-style tables for the measurement tests."""

import numpy as np


def write_table(path, scale_name, scale, columns):
    """columns: list of (name, values); complex values take two columns under one name."""
    header = [scale_name]
    data = [scale]
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            data += [values.real, values.imag]
        else:
            header.append(name)
            data.append(values)
    rows = np.column_stack(data)
    lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def printed_figures(out):
    """{name: value} of the "name = number" lines a measurement printed."""
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures
