"""March bench: words read back, bit errors and the peak on unselected word lines."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from bosun_measure.cycles import CycleTableError, read_cycles
from bosun_measure.rawfile import RawFileError, read_raw

CYCLE_S = 10e-9
SAMPLE_S = 9.5e-9        # DOUT is read just before the next cycle's edge


def value_at(time, wave, at):
    if at < time[0] or at > time[-1]:
        raise ValueError(f"the run ends before {at:.4e} s")
    return float(np.interp(at, time, wave))


def word_lines(vectors, prefix):
    lines = {}
    for row in range(16):
        for kind in ("rwl", "wwl_l", "wwl_h"):
            name = f"v({prefix}{kind}{row})"
            if name not in vectors:
                raise KeyError(name)
            lines[(kind, row)] = vectors[name]
    return lines


def selected(op, row, half):
    if op == "W":
        return {("rwl", row), ("wwl_h" if half else "wwl_l", row)}
    if op == "R":
        return {("rwl", row)}
    return set()


def measure(vectors, cycles, vdd, prefix="xdut.xcore."):
    time = vectors["time"]
    douts = []
    for bit in range(16):
        name = f"v(dout{bit})"
        if name not in vectors:
            raise KeyError(name)
        douts.append(vectors[name])
    lines = word_lines(vectors, prefix)

    reads = []
    errors = 0
    peak = -np.inf
    peak_at = None
    for edge, op, row, half, data in cycles:
        if op == "R":
            word = 0
            for bit, wave in enumerate(douts):
                if value_at(time, wave, edge + SAMPLE_S) > vdd / 2:
                    word |= 1 << bit
            errors += bin(word ^ data).count("1")
            reads.append((edge, row, word, data))
        window = (time >= edge) & (time < edge + CYCLE_S)
        if not window.any():
            raise ValueError(f"no time points in the cycle at {edge:.4e} s")
        chosen = selected(op, row, half)
        for key, wave in lines.items():
            if key in chosen:
                continue
            high = float(wave[window].max())
            if high > peak:
                peak, peak_at = high, (edge, key)
    return errors, reads, peak, peak_at


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--raw", help="raw file of the run (default: $SIGNOFF_DIR/march.raw)")
    parser.add_argument("--cycles", default="benches/march_cycles.txt")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        sys.exit("march: no supply given (--vdd or SIGNOFF_VDD)")
    raw = args.raw or (Path(os.environ.get("SIGNOFF_DIR", ".")) / "march.raw")
    try:
        vectors = read_raw(raw)
        cycles = read_cycles(args.cycles)
        errors, reads, peak, peak_at = measure(vectors, cycles, float(vdd))
    except (RawFileError, CycleTableError, ValueError) as problem:
        sys.exit(f"march: {problem}")
    except KeyError as name:
        sys.exit(f"march: vector {name} is not in {raw}")

    for edge, row, word, data in reads:
        flag = "" if word == data else f"  expected {data:04x}"
        print(f"read {edge * 1e9:7.1f} ns  row {row:2d}  {word:04x}{flag}")
    edge, (kind, row) = peak_at
    print(f"peak unselected word line: {kind}{row} in the cycle at {edge * 1e9:.1f} ns")
    print(f"errors = {errors}")
    print(f"words_read = {len(reads)}")
    print(f"unselected_wl_peak_mv = {peak * 1e3:.1f}")


if __name__ == "__main__":
    main()
