#!/usr/bin/env python3
"""Write the request sequences of the whole-macro benches.

For each bench this writes benches/NAME_stimulus.txt, an ngspice d_source file of the
macro's inputs, and benches/NAME_cycles.txt, one line per cycle with the edge that opens
it, the operation and, for reads, the expected word. The benches include both.
"""

import argparse
from pathlib import Path

CLOCK_NS = 2.5
CYCLE_NS = 4 * CLOCK_NS
# Reset holds the sequencer in phase 2. Released in the CLK high half at 8 ns, it sees a falling
# edge in phase 2 at 8.6 to 8.9 ns, samples the first request in phase 3 and opens cycle 0 at
# the second rising edge after it.
RESET_RELEASE_NS = 8.0
FIRST_EDGE_NS = 12.5
# Inputs change 4 ns before the edge that samples them, 0.25 ns clear of every CLK edge, so no
# input ramp starts on the clock source's breakpoints.
SETUP_NS = 4.0
SIGNALS = ["rst_n", "req", "we", "addr0", "addr1", "addr2", "addr3", "half"] + [f"din{i}" for i in range(8)]


def checkerboard(row, inverse):
    return sum((((row + bit) & 1) ^ inverse) << bit for bit in range(16))


def march():
    """Checkerboard and its inverse, written in half-rows and read back as words."""
    cycles = []
    for inverse in (0, 1):
        for row in range(16):
            word = checkerboard(row, inverse)
            cycles.append(("W", row, 0, word & 0xFF))
            cycles.append(("W", row, 1, word >> 8))
        for row in range(16):
            cycles.append(("R", row, 0, checkerboard(row, inverse)))
    return cycles


def access():
    """A read of 1 under 15 zeros, between two reads of 0.

    The bench starts with row 0 at 1 and every other cell at 0 (access_array.spice), so
    every bit line reads a 1 in row 0 while the 15 other cells on it hold 0.
    """
    return [
        ("R", 1, 0, 0x0000),
        ("R", 0, 0, 0xFFFF),
        ("R", 1, 0, 0x0000),
    ]


def halves():
    """Unequal, asymmetric bytes in the two halves of a row, then one half rewritten alone.

    Swapped or tied half-rows and swapped data bits all read back a wrong word.
    """
    return [
        ("W", 2, 0, 0x3C),
        ("W", 2, 1, 0xA5),
        ("R", 2, 0, 0xA53C),
        ("W", 2, 1, 0x0F),
        ("R", 2, 0, 0x0F3C),
    ]


def power():
    """Alternating writes and reads over several rows and data, 4 cycles of warm-up and 16 measured."""
    cycles = []
    data = [0x5A, 0xC3, 0x96, 0x0F, 0xF0, 0x69, 0x3C, 0xA5, 0x55, 0xAA]
    stored = {}
    for index in range(20):
        row = (3 * index) % 16
        if index % 2 == 0:
            half = (index // 2) % 2
            byte = data[index % len(data)]
            word = stored.get(row, 0)
            word = (word & 0xFF00) | byte if half == 0 else (word & 0x00FF) | (byte << 8)
            stored[row] = word
            cycles.append(("W", row, half, byte))
        else:
            read_row = (3 * (index - 1)) % 16
            cycles.append(("R", read_row, 0, stored.get(read_row, 0)))
    return cycles


def idle():
    """No request at all after reset, for the idle supply current."""
    return [("I", 0, 0, 0)] * 8


def edge_ns(index):
    return FIRST_EDGE_NS + CYCLE_NS * index


def levels(op, row, half, value, reset):
    bits = {"rst_n": 0 if reset else 1, "req": int(op in "WR"), "we": int(op == "W"), "half": half}
    for bit in range(4):
        bits[f"addr{bit}"] = (row >> bit) & 1
    for bit in range(8):
        bits[f"din{bit}"] = (value >> bit) & 1 if op == "W" else 0
    return [bits[name] for name in SIGNALS]


def write_bench(name, cycles, folder):
    lines = [f"* {name} stimulus, written by tools/write_stimulus.py; do not edit",
             "* time " + " ".join(SIGNALS)]

    def state(time_ns, values):
        lines.append(f"{time_ns:.3f}ns " + " ".join(f"{v}s" for v in values))

    state(0.0, levels("I", 0, 0, 0, reset=True))
    previous = None
    for index, (op, row, half, value) in enumerate(cycles):
        values = levels(op, row, half, value, reset=False)
        change = edge_ns(index) - SETUP_NS
        if index == 0:
            state(RESET_RELEASE_NS - SETUP_NS, levels(op, row, half, value, reset=True))
            state(RESET_RELEASE_NS, values)
        elif values != previous:
            state(change, values)
        previous = values
    idle = levels("I", 0, 0, 0, reset=False)
    state(edge_ns(len(cycles)) - SETUP_NS, idle)
    (folder / f"{name}_stimulus.txt").write_text("\n".join(lines) + "\n")

    table = [f"# {name} cycles, written by tools/write_stimulus.py; do not edit",
             "# edge_s op row half data"]
    for index, (op, row, half, value) in enumerate(cycles):
        data = f"{value:04x}" if op == "R" else f"{value:02x}"
        table.append(f"{edge_ns(index) * 1e-9:.4e} {op} {row} {half} {data}")
    (folder / f"{name}_cycles.txt").write_text("\n".join(table) + "\n")

    reads = [f"{edge_ns(index) * 1e-9:.4e} {value:04x}"
             for index, (op, row, half, value) in enumerate(cycles) if op == "R"]
    (folder / f"{name}_reads.txt").write_text("\n".join(reads) + "\n")
    return edge_ns(len(cycles))


def write_array_state(folder, name, rows_at_one=()):
    """.ic lines that start every cell of the array at 0 (storage node Q low), except the rows given.

    The column is simulated as its extraction, a flat netlist whose nets keep the schematic's
    names joined by underscores (xcell0_q), so the storage nodes are named that way here. The
    decks that instantiate the column themselves name them as in the schematic (xcell0.q),
    which sign-off maps onto the extraction; names through the macro's own levels
    (xdut.xcore.xcol0.xcell0.q) were left as they were, and ngspice stopped on them.
    """
    state = f"row {', '.join(map(str, rows_at_one))} at 1 and the rest at 0" if rows_at_one else "every cell at 0"
    lines = [f"* {state}, written by tools/write_stimulus.py; do not edit"]
    for column in range(16):
        for row in range(16):
            cell = f"xdut.xcore.xcol{column}.xcell{row}"
            if row in rows_at_one:
                lines.append(f".ic v({cell}_q)={{vdd}} v({cell}_qb)=0")
            else:
                lines.append(f".ic v({cell}_q)=0 v({cell}_qb)={{vdd}}")
    (folder / f"{name}.spice").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="benches")
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name, cycles in (("march", march()), ("access", access()), ("halves", halves()),
                         ("power", power()), ("idle", idle())):
        end = write_bench(name, cycles, folder)
        print(f"{name}: {len(cycles)} cycles, last edge at {end:.1f} ns")
    write_array_state(folder, "array_zero")
    write_array_state(folder, "access_array", rows_at_one=(0,))


if __name__ == "__main__":
    main()
