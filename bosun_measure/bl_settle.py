"""Bit-line error at the end of precharge during back-to-back reads."""

import argparse
import os
import sys

import numpy as np

from bosun_measure.wrdata import TableError, read_table, run_dir

BIT_LINES = ["v(bl0)", "v(bl8)", "v(bl15)"]
PRECHARGE = "v(pre_n)"
TAP = "vtap"
VPC = "v(vpc)"
MIN_EDGES = 8
LAST = 4
OPEN_DELAY = 0.5e-9
SAMPLE_DELAY = -0.1e-9


class SettleError(Exception):
    pass


def rising_edges(time, signal, level):
    """Times where signal crosses level going up, interpolated."""
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def worst_error(time, precharge_n, bit_lines, tap, vdd, min_edges=MIN_EDGES, last=LAST,
                delay=SAMPLE_DELAY, level=0.1):
    """Return worst |BL - tap| in volts over the last few ends of precharge.

    An end of precharge is PRE_N rising through level * vdd, and the sample is
    taken delay after it. By default that is 100 ps before the edge starts, because
    the switch's gate coupling moves BL even while the switch is still on. The tap
    is taken at the first end of precharge, which comes before the first read, so
    a kick on the tap during the reads counts as error.
    """
    edges = rising_edges(time, precharge_n, level * vdd)
    if edges.size < min_edges:
        raise SettleError(f"found {edges.size} ends of precharge (PRE_N rising), expected at least {min_edges}")
    reference = float(np.interp(edges[0], time, tap))
    samples = edges[-last:] + delay
    if samples[-1] > time[-1]:
        raise SettleError(f"run ends at {1e9 * time[-1]:.2f} ns, before the last sample at {1e9 * samples[-1]:.2f} ns")
    worst = 0.0
    for bit_line in bit_lines:
        worst = max(worst, float(np.max(np.abs(np.interp(samples, time, bit_line) - reference))))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/settle.txt)")
    parser.add_argument("--vdd", type=float, help="nominal supply (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("bl_settle: no supply given (--vdd or SIGNOFF_VDD)", file=sys.stderr)
        return 1
    try:
        path = args.table or run_dir() / "settle.txt"
        time, vectors = read_table(path, [PRECHARGE, *BIT_LINES, VPC, TAP])
        bit_lines = [vectors[name] for name in BIT_LINES]
        error = worst_error(time, vectors[PRECHARGE], bit_lines, vectors[TAP], vdd)
        vpc_error = worst_error(time, vectors[PRECHARGE], [vectors[VPC]], vectors[TAP], vdd)
        open_error = worst_error(time, vectors[PRECHARGE], bit_lines, vectors[TAP], vdd,
                                 delay=OPEN_DELAY, level=0.9)
    except (TableError, SettleError) as error:
        print(f"bl_settle: {error}", file=sys.stderr)
        return 1
    print(f"bl_error_mv = {1e3 * error:.3f}")
    print(f"vpc_error_mv = {1e3 * vpc_error:.3f}")
    print(f"bl_open_error_mv = {1e3 * open_error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
