"""Read access time, CLK edge opening a read's cycle to DOUT at VDD/2."""

import argparse
import os
import re
import sys

import numpy as np

BITS = 16
WINDOW_S = 10e-9
FINAL_SAMPLE_S = 9.5e-9


class AccessError(Exception):
    pass


def _column_name(token):
    name = token.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    return match.group(1) if match else name


def read_columns(path):
    """Time and every named column of a wrdata file with a header of vector names."""
    if not os.path.isfile(path):
        raise AccessError(f"no waveform file at {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise AccessError(f"{path}: empty, or no header line of vector names")
        names = [_column_name(token) for token in header]
        rows = []
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise AccessError(f"{path}:{number}: {len(fields)} columns, the header has {len(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise AccessError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise AccessError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise AccessError(f"{path}: non-finite samples")

    if names[0] != "time":
        raise AccessError(f"{path}: the first column is {header[0]!r}, not time")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise AccessError(f"{path}: time does not increase")
    return time, {name: data[:, index] for index, name in enumerate(names)}


def pick(path, columns, names):
    missing = [name for name in names if name not in columns]
    if missing:
        raise AccessError(f"{path}: missing columns {', '.join(missing)}")
    return [columns[name] for name in names]


def read_reads(path):
    """(t_edge in seconds, expected word) for each read, in order."""
    if not os.path.isfile(path):
        raise AccessError(f"no read list at {path}")
    reads = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 2 or not re.fullmatch(r"[0-9a-fA-F]{1,4}", fields[1]):
                raise AccessError(f"{path}:{number}: expected 't_edge_s word_hex', got {line.strip()!r}")
            try:
                edge = float(fields[0])
            except ValueError:
                raise AccessError(f"{path}:{number}: bad time {fields[0]!r}") from None
            reads.append((edge, int(fields[1], 16)))
    if len(reads) < 2:
        raise AccessError(f"{path}: fewer than two reads, so no bit changes")
    edges = [edge for edge, _ in reads]
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise AccessError(f"{path}: read edges are not in time order")
    return reads


def crossings(time, signal, level, start, stop):
    """Times and directions (+1 rising, -1 falling) where signal crosses level in [start, stop]."""
    inside = (time >= start) & (time <= stop)
    index = np.nonzero(inside)[0]
    if index.size == 0:
        return []
    first = max(index[0] - 1, 0)
    t = time[first:index[-1] + 1]
    v = signal[first:index[-1] + 1] - level
    found = []
    for k in range(len(v) - 1):
        if (v[k] < 0) != (v[k + 1] < 0):
            at = t[k] + (t[k + 1] - t[k]) * v[k] / (v[k] - v[k + 1])
            if start <= at <= stop:
                found.append((at, 1 if v[k + 1] > v[k] else -1))
    return found


def final_word(time, douts, edge, vdd):
    """The word on DOUT FINAL_SAMPLE_S after a read's edge."""
    return sum(1 << bit for bit in range(BITS)
               if np.interp(edge + FINAL_SAMPLE_S, time, douts[bit]) > vdd / 2)


def wrong_bits(time, douts, reads, vdd):
    """Bits of DOUT that differ from each read's word FINAL_SAMPLE_S after its edge, summed."""
    if vdd <= 0:
        raise AccessError(f"supply {vdd} V")
    count = 0
    for number, (edge, word) in enumerate(reads):
        if edge + FINAL_SAMPLE_S > time[-1]:
            raise AccessError(f"read {number} at {edge:.4e} s: the waveform ends at {time[-1]:.4e} s")
        count += bin(final_word(time, douts, edge, vdd) ^ word).count("1")
    return count


def measure(time, douts, reads, vdd):
    if vdd <= 0:
        raise AccessError(f"supply {vdd} V")
    level = vdd / 2
    rise, fall = [], []
    for number, (edge, word) in enumerate(reads):
        if edge + FINAL_SAMPLE_S > time[-1] or edge + WINDOW_S > time[-1]:
            raise AccessError(f"read {number} at {edge:.4e} s: the waveform ends at {time[-1]:.4e} s")
        final = final_word(time, douts, edge, vdd)
        if final != word:
            raise AccessError(f"read {number} at {edge:.4e} s: DOUT is {final:04x}, expected {word:04x}")
        if number == 0:
            continue

        previous = reads[number - 1][1]
        for bit in range(BITS):
            expected = (word >> bit) & 1
            events = crossings(time, douts[bit], level, edge, edge + WINDOW_S)
            if expected == (previous >> bit) & 1:
                if events:
                    raise AccessError(f"read {number} at {edge:.4e} s: DOUT{bit} should hold "
                                      f"{expected} but crosses VDD/2 at {events[0][0]:.4e} s")
                continue
            direction = 1 if expected else -1
            if not events:
                raise AccessError(f"read {number} at {edge:.4e} s: DOUT{bit} never crosses VDD/2")
            at, sense = events[0]
            if sense != direction:
                raise AccessError(f"read {number} at {edge:.4e} s: DOUT{bit} first crosses the "
                                  f"wrong way at {at:.4e} s")
            (rise if direction == 1 else fall).append(at - edge)

    if not rise or not fall:
        raise AccessError("the reads do not change DOUT in both directions")
    return {"access_ns": max(rise + fall) * 1e9,
            "access_rise_ns": max(rise) * 1e9,
            "access_fall_ns": max(fall) * 1e9}


def read_margins(time, sae, bit_lines, samples, reads, vdd):
    """Worst BL minus reference sample at SAE's 50% rise, for the bits read as 1 and as 0.

    A read of 1 needs BL above its sample and a read of 0 below it, so both margins are
    positive when the read has room, in volts.
    """
    if vdd <= 0:
        raise AccessError(f"supply {vdd} V")
    one, zero = [], []
    for number, (edge, word) in enumerate(reads):
        rising = [at for at, sense in crossings(time, sae, vdd / 2, edge, edge + WINDOW_S) if sense == 1]
        if not rising:
            raise AccessError(f"read {number} at {edge:.4e} s: SAE never rises")
        at = rising[0]
        for bit in range(BITS):
            difference = float(np.interp(at, time, bit_lines[bit]) - np.interp(at, time, samples[bit]))
            if (word >> bit) & 1:
                one.append(difference)
            else:
                zero.append(-difference)
    if not one or not zero:
        raise AccessError("the reads do not read both a 1 and a 0")
    return {"read_margin_one_mv": min(one) * 1e3, "read_margin_zero_mv": min(zero) * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--reads", help="read list (default: access_reads.txt in $SIGNOFF_DIR)")
    parser.add_argument("--margins", action="store_true",
                        help="also print the read margins from sae, bl0..15 and ref0..15")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd_text:
        print("access: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    try:
        vdd = float(vdd_text)
        path = os.path.join(folder, "access.dat")
        time, columns = read_columns(path)
        douts = pick(path, columns, [f"dout{bit}" for bit in range(BITS)])
        reads = read_reads(args.reads or os.path.join(folder, "access_reads.txt"))
        figures = measure(time, douts, reads, vdd)
        if args.margins:
            sae, = pick(path, columns, ["sae"])
            bit_lines = pick(path, columns, [f"bl{bit}" for bit in range(BITS)])
            samples = pick(path, columns, [f"ref{bit}" for bit in range(BITS)])
            figures.update(read_margins(time, sae, bit_lines, samples, reads, vdd))
    except (AccessError, ValueError) as error:
        print(f"access: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
