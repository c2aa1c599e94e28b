"""DC offset of the precharge generator: VPC minus its ladder tap at the end of a settled transient."""

import argparse
import sys

import numpy as np

from bosun_measure.wrdata import TableError, read_table, run_dir

WINDOW = 100e-9
DRIFT = 0.1e-3


class OffsetError(Exception):
    pass


def dc_offset(time, vpc, tap, window=WINDOW, drift=DRIFT):
    """Return the mean of vpc - tap over the last window, after checking it no longer drifts."""
    if time[-1] - time[0] < 2 * window:
        raise OffsetError(f"run of {1e9 * (time[-1] - time[0]):.0f} ns is shorter than two {1e9 * window:.0f} ns windows")
    difference = vpc - tap
    last = time >= time[-1] - window
    before = (time >= time[-1] - 2 * window) & ~last
    if last.sum() < 3 or before.sum() < 3:
        raise OffsetError("fewer than 3 points in a window")
    final = difference[last].mean()
    earlier = difference[before].mean()
    if abs(final - earlier) > drift:
        raise OffsetError(f"offset still moves {1e3 * (final - earlier):.3f} mV between the last two windows")
    return final


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/offset.txt)")
    args = parser.parse_args(argv)
    try:
        path = args.table or run_dir() / "offset.txt"
        time, vectors = read_table(path, ["v(vpc)", "vtap"])
        offset = dc_offset(time, vectors["v(vpc)"], vectors["vtap"])
    except (TableError, OffsetError) as error:
        print(f"pregen_offset: {error}", file=sys.stderr)
        return 1
    print(f"vpc_offset_mv = {1e3 * offset:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
