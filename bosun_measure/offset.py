"""Sense-amplifier offset from the decisions of a bisection on the bit-line level."""

import argparse
import math
import os
import sys

RAIL_SHARE = 0.2
CONVERGED_V = 0.5e-3


class OffsetError(Exception):
    pass


def read_decisions(path):
    if not os.path.isfile(path):
        raise OffsetError(f"no decisions file at {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if fields[0] == "failed":
                raise OffsetError(f"{path}:{number}: the bench reported: {text}")
            if len(fields) != 5:
                raise OffsetError(f"{path}:{number}: expected 5 numbers, got {text!r}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise OffsetError(f"{path}:{number}: not a number in {text!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise OffsetError(f"{path}:{number}: non-finite value in {text!r}")
            rows.append((number, *values))
    if not rows:
        raise OffsetError(f"{path}: no decisions")
    return rows


def classify(row):
    """Decision of one run: 1 when the amplifier saw BL above the reference."""
    number, delta, dout, out_bl, out_ref, vdd = row
    if vdd <= 0:
        raise OffsetError(f"line {number}: supply {vdd} V")
    low, high = RAIL_SHARE * vdd, (1 - RAIL_SHARE) * vdd
    if dout > high:
        decision = 1
    elif dout < low:
        decision = 0
    else:
        raise OffsetError(f"line {number}: DOUT {dout:.3f} V is not at a rail")

    # the StrongARM must have resolved, and the latch must agree with it
    if decision == 1 and not (out_bl < low and out_ref > high):
        raise OffsetError(f"line {number}: DOUT is 1 but the StrongARM outputs are "
                          f"{out_bl:.3f} V (BL side) and {out_ref:.3f} V (reference side)")
    if decision == 0 and not (out_ref < low and out_bl > high):
        raise OffsetError(f"line {number}: DOUT is 0 but the StrongARM outputs are "
                          f"{out_bl:.3f} V (BL side) and {out_ref:.3f} V (reference side)")
    return delta, decision


def switching_point(decisions):
    """Midpoint between the highest difference read as 0 and the lowest read as 1, in volts."""
    zeros = [delta for delta, decision in decisions if decision == 0]
    ones = [delta for delta, decision in decisions if decision == 1]
    if not zeros or not ones:
        raise OffsetError("the decisions never switch; the offset is outside the searched range")
    highest_zero, lowest_one = max(zeros), min(ones)
    if highest_zero >= lowest_one:
        raise OffsetError(f"decisions are not monotonic: 0 at {highest_zero * 1e3:.3f} mV "
                          f"and 1 at {lowest_one * 1e3:.3f} mV")
    if lowest_one - highest_zero > CONVERGED_V:
        raise OffsetError(f"the search stopped {(lowest_one - highest_zero) * 1e3:.3f} mV wide")
    return (highest_zero + lowest_one) / 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", help="decisions file (default: $SIGNOFF_DIR/decisions.txt)")
    parser.add_argument("--magnitude", action="store_true",
                        help="print offset_mean_mv, the magnitude, for a run without mismatch")
    args = parser.parse_args(argv)

    path = args.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("offset: SIGNOFF_DIR is not set and no --file was given", file=sys.stderr)
            return 2
        path = os.path.join(folder, "decisions.txt")

    try:
        offset_v = switching_point([classify(row) for row in read_decisions(path)])
    except OffsetError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    if args.magnitude:
        print(f"offset_mean_mv = {abs(offset_v) * 1e3:.3f}")
        print(f"offset_signed_mv = {offset_v * 1e3:.3f}")
    else:
        print(f"offset_mv = {offset_v * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
