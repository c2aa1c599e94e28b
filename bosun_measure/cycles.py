"""Cycle tables written by tools/write_stimulus.py."""

from pathlib import Path


class CycleTableError(Exception):
    pass


def read_cycles(path):
    """Return [(edge_s, op, row, half, data)] from a NAME_cycles.txt table."""
    path = Path(path)
    if not path.is_file():
        raise CycleTableError(f"{path}: no such file")
    cycles = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            edge, op, row, half, data = fields
            cycle = (float(edge), op, int(row), int(half), int(data, 16))
        except ValueError:
            raise CycleTableError(f"{path}:{number}: garbled line {line!r}")
        if op not in ("W", "R", "I") or not 0 <= cycle[2] < 16 or cycle[3] not in (0, 1):
            raise CycleTableError(f"{path}:{number}: bad operation, row or half in {line!r}")
        cycles.append(cycle)
    if not cycles:
        raise CycleTableError(f"{path}: no cycles")
    return cycles
