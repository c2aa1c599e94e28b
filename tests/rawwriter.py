"""Writes small ngspice-style raw files for the measurement tests."""

import numpy as np


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            handle.write(data.astype("<f8").tobytes())
        else:
            text = "\n".join(lines) + "\nValues:\n"
            for point, row in enumerate(data):
                text += f" {point}\t{row[0]:.9e}\n" + "".join(f"\t{value:.9e}\n" for value in row[1:])
            handle.write(text.encode())
