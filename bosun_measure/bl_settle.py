"""Bit-line, VPC and reference-sample errors at the end of precharge."""

import argparse
import os
import sys

import numpy as np

from bosun_measure.wrdata import TableError, read_table, run_dir

BIT_LINES = ["v(bl0)", "v(bl8)", "v(bl15)"]
SAMPLES = ["v(xsense0.ref_sample)", "v(xsense8.ref_sample)", "v(xsense15.ref_sample)"]
PRECHARGE = "v(pre_n)"
TAP = "vtap"
VPC = "v(vpc)"
VPC_TAP = "v(vpc_tap)"
REF_TAP = "v(ref_tap)"
ZERO_READS = 8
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


def precharge_ends(time, precharge_n, vdd, count, level=0.1):
    """Times of PRE_N rising through level * vdd; at least count of them must be there."""
    edges = rising_edges(time, precharge_n, level * vdd)
    if edges.size < count:
        raise SettleError(f"found {edges.size} ends of precharge (PRE_N rising), expected at least {count}")
    return edges


def sample_at(time, signal, instants):
    if instants[-1] > time[-1]:
        raise SettleError(f"run ends at {1e9 * time[-1]:.2f} ns, before the last sample at {1e9 * instants[-1]:.2f} ns")
    return np.interp(instants, time, signal)


def worst_error(time, precharge_n, bit_lines, tap, vdd, zero_reads=ZERO_READS, last=LAST,
                delay=SAMPLE_DELAY, level=0.1):
    """Return worst |BL - tap| in volts at the ends of precharge after the last all-zeros reads.

    The first end of precharge comes before the first read, and one follows each read. The
    sample is taken delay after the edge crosses level * vdd; by default that is 100 ps before
    the edge starts, because the switch's gate coupling moves BL even while the switch is
    still on. The tap is taken at the first end of precharge, so a kick on the tap during
    the reads counts as error.
    """
    edges = precharge_ends(time, precharge_n, vdd, zero_reads + 1, level)
    reference = float(np.interp(edges[0], time, tap))
    instants = edges[zero_reads + 1 - last:zero_reads + 1] + delay
    return max(float(np.max(np.abs(sample_at(time, line, instants) - reference))) for line in bit_lines)


def worst_level(time, precharge_n, signals, reference, vdd, zero_reads=ZERO_READS, last=LAST,
                delay=SAMPLE_DELAY):
    """Return worst |signal - reference| in volts, both at the last ends of precharge of the run.

    These come after the mixed reads and writes that follow the all-zeros reads, so the
    levels show what a long mixed sequence leaves, with the tap taken at the same instant.
    """
    edges = precharge_ends(time, precharge_n, vdd, zero_reads + 1 + last)
    instants = edges[-last:] + delay
    target = sample_at(time, reference, instants)
    return max(float(np.max(np.abs(sample_at(time, signal, instants) - target))) for signal in signals)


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
        time, vectors = read_table(path, [PRECHARGE, *BIT_LINES, VPC, TAP, VPC_TAP, REF_TAP, *SAMPLES])
        precharge = vectors[PRECHARGE]
        bit_lines = [vectors[name] for name in BIT_LINES]
        error = worst_error(time, precharge, bit_lines, vectors[TAP], vdd)
        vpc_error = worst_error(time, precharge, [vectors[VPC]], vectors[TAP], vdd)
        open_error = worst_error(time, precharge, bit_lines, vectors[TAP], vdd, delay=OPEN_DELAY, level=0.9)
        vpc_level = worst_level(time, precharge, [vectors[VPC]], vectors[VPC_TAP], vdd)
        ref_level = worst_level(time, precharge, [vectors[name] for name in SAMPLES], vectors[REF_TAP], vdd)
    except (TableError, SettleError) as error:
        print(f"bl_settle: {error}", file=sys.stderr)
        return 1
    print(f"bl_error_mv = {1e3 * error:.3f}")
    print(f"vpc_error_mv = {1e3 * vpc_error:.3f}")
    print(f"bl_open_error_mv = {1e3 * open_error:.3f}")
    print(f"vpc_level_mv = {1e3 * vpc_level:.3f}")
    print(f"ref_level_mv = {1e3 * ref_level:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
