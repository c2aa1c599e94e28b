"""Precharge generator after a MODE change: VPC and VREF against their new taps when BUSY falls."""

import argparse
import os
import sys

import numpy as np

from bosun_measure.wrdata import TableError, read_table, run_dir

BUSY = 1.28e-6
NAMES = ("v(mode)", "v(vpc)", "v(vref)", "vpc_tap_fast", "vpc_tap_margin", "vref_tap_fast", "vref_tap_margin")


class ModeChangeError(Exception):
    pass


def mode_edges(time, mode, vdd):
    """Return [(seconds, new mode)] at each crossing of vdd/2, interpolated."""
    high = mode >= 0.5 * vdd
    edges = []
    for index in np.nonzero(high[1:] != high[:-1])[0]:
        share = (0.5 * vdd - mode[index]) / (mode[index + 1] - mode[index])
        seconds = time[index] + share * (time[index + 1] - time[index])
        edges.append((seconds, "margin" if high[index + 1] else "fast"))
    return edges


def errors_after_edges(time, vectors, vdd, busy=BUSY):
    """Return {new mode: (|VPC - tap|, |VREF - tap|)} in volts, busy seconds after each MODE edge."""
    edges = mode_edges(time, vectors["v(mode)"], vdd)
    found = [new for _, new in edges]
    if sorted(found) != ["fast", "margin"]:
        raise ModeChangeError(f"expected one MODE edge to each mode, found {found or 'none'}")

    errors = {}
    for number, (start, new) in enumerate(edges):
        instant = start + busy
        if instant > time[-1]:
            raise ModeChangeError(f"the run ends {1e6 * (instant - time[-1]):.3f} us before BUSY falls "
                                  f"after the change to {new} mode")
        if number + 1 < len(edges) and edges[number + 1][0] <= instant:
            raise ModeChangeError(f"MODE changes again before BUSY falls after the change to {new} mode")
        errors[new] = tuple(
            abs(np.interp(instant, time, vectors[f"v({node})"]) - np.interp(instant, time, vectors[f"{node}_tap_{new}"]))
            for node in ("vpc", "vref"))
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/mode_change.txt)")
    parser.add_argument("--vdd", type=float, help="nominal supply (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("mode_change: no supply given (--vdd or SIGNOFF_VDD)", file=sys.stderr)
        return 1
    try:
        path = args.table or run_dir() / "mode_change.txt"
        time, vectors = read_table(path, NAMES)
        errors = errors_after_edges(time, vectors, vdd)
    except (TableError, ModeChangeError) as error:
        print(f"mode_change: {error}", file=sys.stderr)
        return 1

    for new in ("margin", "fast"):
        print(f"vpc_error_{new}_mv = {1e3 * errors[new][0]:.2f}")
        print(f"vref_error_{new}_mv = {1e3 * errors[new][1]:.2f}")
    print(f"vpc_error_mv = {1e3 * max(vpc for vpc, _ in errors.values()):.2f}")
    print(f"vref_error_mv = {1e3 * max(vref for _, vref in errors.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
