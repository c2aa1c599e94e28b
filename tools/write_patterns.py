#!/usr/bin/env python3
"""Write random request patterns for the march deck, one deck and its stimulus files each."""

import argparse
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tools")]
from bosun_measure.march import SAMPLE_S  # noqa: E402
from write_stimulus import CYCLE_NS, edge_ns, write_bench  # noqa: E402

# pattern name and its seed
PATTERNS = {"shuffle1": 1, "shuffle2": 2, "shuffle3": 3, "shuffle4": 4}
REWRITES = 6
EXTRA_READS = 2
MARCH_DECK = ROOT / "benches" / "march.sp"


def pattern(seed):
    """Writes of both halves of every row, then reads mixed with one-half rewrites.

    Every byte written is different from every other, so a read from the wrong row or half
    can never match. Each rewritten row is read again after its rewrite.
    """
    chance = random.Random(seed)
    bytes_left = chance.sample(range(256), 32 + REWRITES)
    stored = {}
    cycles = []

    # both halves of every row
    for row in chance.sample(range(16), 16):
        for half in chance.sample((0, 1), 2):
            byte = bytes_left.pop()
            stored[row] = stored.get(row, 0) | byte << (8 * half)
            cycles.append(("W", row, half, byte))

    # reads and one-half rewrites
    steps = [("R", row) for row in chance.sample(range(16), 16)]
    steps += [("R", chance.randrange(16)) for _ in range(EXTRA_READS)]
    steps += [("W", chance.randrange(16)) for _ in range(REWRITES)]
    chance.shuffle(steps)
    index = 0
    while index < len(steps):
        op, row = steps[index]
        if op == "W":
            steps.insert(chance.randint(index + 1, len(steps)), ("R", row))
        index += 1
    for op, row in steps:
        if op == "R":
            cycles.append(("R", row, 0, stored[row]))
        else:
            half = chance.randrange(2)
            byte = bytes_left.pop()
            stored[row] = stored[row] & (0xFF00 >> (8 * half)) | byte << (8 * half)
            cycles.append(("W", row, half, byte))
    return cycles


def deck(name, cycles, folder):
    """The march deck with this pattern's stimulus and a run that ends after its last read."""
    text = MARCH_DECK.read_text()
    stop_ns = edge_ns(len(cycles) - 1) + SAMPLE_S * 1e9 + 0.5
    stimulus = (folder / f"{name}_stimulus.txt").resolve()
    try:
        stimulus = f"$ROOT/{stimulus.relative_to(ROOT)}"
    except ValueError:
        pass
    swaps = [
        (text.splitlines()[0], f"bosun-sram march on the random pattern {name}, written by "
                               "tools/write_patterns.py; do not edit"),
        ("$ROOT/benches/march_stimulus.txt", str(stimulus)),
        ("tran 200p 975n", f"tran 200p {stop_ns:g}n"),
        ("\n.endc", "\nrusage all\n.endc"),
    ]
    for old, new in swaps:
        if text.count(old) != 1:
            sys.exit(f"write_patterns: the march deck does not hold {old!r} exactly once")
        text = text.replace(old, new)
    (folder / f"march_{name}.sp").write_text(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="patterns")
    folder = Path(parser.parse_args().out)
    folder.mkdir(parents=True, exist_ok=True)
    for name, seed in PATTERNS.items():
        cycles = pattern(seed)
        write_bench(name, cycles, folder)
        for suffix in ("stimulus", "cycles", "reads"):
            path = folder / f"{name}_{suffix}.txt"
            lines = path.read_text().splitlines(keepends=True)
            if lines and lines[0].startswith(("*", "#")):
                lines[0] = f"{lines[0][0]} {name} {suffix}, seed {seed}, written by tools/write_patterns.py; do not edit\n"
            path.write_text("".join(lines))
        deck(name, cycles, folder)
        reads = sum(op == "R" for op, *_ in cycles)
        print(f"{name}: seed {seed}, {len(cycles)} cycles, {reads} reads, "
              f"{len(cycles) * CYCLE_NS:.0f} ns of requests")


if __name__ == "__main__":
    main()
