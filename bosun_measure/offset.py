"""Sense-amplifier offset from the StrongARM decisions of a bisection on the bit-line level."""

import argparse
import math
import os
import sys

RAIL_SHARE = 0.2
CLEAR_SHARE = 0.5
CONVERGED_V = 1e-3
CHECK_STEP_V = 5e-3
CHECK_TOLERANCE_V = 0.5e-3


class OffsetError(Exception):
    pass


def parse_numbers(path, number, fields, count):
    if len(fields) != count:
        raise OffsetError(f"{path}:{number}: expected {count} numbers, got {' '.join(fields)!r}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise OffsetError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise OffsetError(f"{path}:{number}: non-finite value in {' '.join(fields)!r}")
    return values


def read_decisions(path):
    """Bisection rows (line, delta, dout, out_bl, out_ref, vdd) and check rows
    (line, delta, dout_before, dout, out_bl, out_ref, vdd)."""
    if not os.path.isfile(path):
        raise OffsetError(f"no decisions file at {path}")
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.readlines()
    except UnicodeDecodeError:
        raise OffsetError(f"{path}: not a text file") from None

    steps, checks = [], []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if fields[0] == "failed":
            raise OffsetError(f"{path}:{number}: the bench reported: {text}")
        if fields[0] == "check":
            checks.append((number, *parse_numbers(path, number, fields[1:], 6)))
        else:
            steps.append((number, *parse_numbers(path, number, fields, 5)))
    if not steps:
        raise OffsetError(f"{path}: no decisions")
    return steps, checks


def strongarm_decision(number, out_bl, out_ref, vdd):
    """1 when the StrongARM saw BL above the reference, 0 below, None inside the
    metastability window (outputs less than VDD/2 apart when sampled)."""
    if vdd <= 0:
        raise OffsetError(f"line {number}: supply {vdd} V")
    split = out_ref - out_bl
    if split > CLEAR_SHARE * vdd:
        return 1
    if split < -CLEAR_SHARE * vdd:
        return 0
    return None


def classify(row):
    number, delta, _dout, out_bl, out_ref, vdd = row
    return delta, strongarm_decision(number, out_bl, out_ref, vdd)


def switching_point(decisions):
    """Input at which the StrongARM switches, in volts.

    A step inside the metastability window is the switching point to within that window,
    which is far narrower than the bisection's resolution, so it is taken as the answer.
    Otherwise it is the midpoint between the highest input read as 0 and the lowest read as 1.
    """
    zeros = [delta for delta, decision in decisions if decision == 0]
    ones = [delta for delta, decision in decisions if decision == 1]
    balanced = [delta for delta, decision in decisions if decision is None]

    if zeros and ones and max(zeros) >= min(ones):
        raise OffsetError(f"decisions are not monotonic: 0 at {max(zeros) * 1e3:.3f} mV "
                          f"and 1 at {min(ones) * 1e3:.3f} mV")
    for delta in balanced:
        if (zeros and delta <= max(zeros)) or (ones and delta >= min(ones)):
            raise OffsetError(f"undecided at {delta * 1e3:.3f} mV, outside the switching interval")
    if balanced:
        if max(balanced) - min(balanced) > CONVERGED_V:
            raise OffsetError(f"undecided from {min(balanced) * 1e3:.3f} to "
                              f"{max(balanced) * 1e3:.3f} mV")
        return sum(balanced) / len(balanced)

    if not zeros or not ones:
        raise OffsetError("the decisions never switch; the offset is outside the searched range")
    highest_zero, lowest_one = max(zeros), min(ones)
    if lowest_one - highest_zero > CONVERGED_V:
        raise OffsetError(f"the search stopped {(lowest_one - highest_zero) * 1e3:.3f} mV wide")
    return (highest_zero + lowest_one) / 2


def judge_checks(checks, offset_v):
    """DOUT must agree with the StrongARM 5 mV either side of the offset. Each check's first
    read is 50 mV on the other side, so DOUT has to flip wherever the StrongARM does."""
    below = [row for row in checks if row[1] < offset_v]
    above = [row for row in checks if row[1] > offset_v]
    if len(below) != 1 or len(above) != 1 or len(checks) != 2:
        raise OffsetError(f"expected one DOUT check below and one above the offset, "
                          f"got {len(below)} and {len(above)} of {len(checks)}")

    for row, first, side in ((below[0], 1, "-"), (above[0], 0, "+")):
        number, delta, dout_before, dout, out_bl, out_ref, vdd = row
        shift = abs(delta - offset_v)
        if abs(shift - CHECK_STEP_V) > CHECK_TOLERANCE_V:
            raise OffsetError(f"line {number}: check at {shift * 1e3:.3f} mV from the offset, "
                              f"not {CHECK_STEP_V * 1e3:.0f} mV")
        where = f"line {number}: at {side}{CHECK_STEP_V * 1e3:.0f} mV from the offset"
        low, high = RAIL_SHARE * vdd, (1 - RAIL_SHARE) * vdd
        held = dout_before > high if first == 1 else dout_before < low
        if not held:
            raise OffsetError(f"{where} DOUT was {dout_before:.3f} V before SAE, "
                              f"not the first read's {first}")
        decision = strongarm_decision(number, out_bl, out_ref, vdd)
        if decision is None:
            raise OffsetError(f"{where} the StrongARM outputs are {out_bl:.3f} V (BL side) and "
                              f"{out_ref:.3f} V (reference side), so DOUT cannot be judged")
        agrees = dout > high if decision == 1 else dout < low
        if not agrees:
            raise OffsetError(f"{where} DOUT is {dout:.3f} V but the StrongARM decided {decision}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", help="decisions file (default: $SIGNOFF_DIR/decisions.txt)")
    parser.add_argument("--magnitude", action="store_true",
                        help="print offset_mean_mv, the magnitude, for a run without mismatch "
                             "(the kick bench, which makes no DOUT checks)")
    args = parser.parse_args(argv)

    path = args.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("offset: SIGNOFF_DIR is not set and no --file was given", file=sys.stderr)
            return 2
        path = os.path.join(folder, "decisions.txt")

    try:
        steps, checks = read_decisions(path)
        offset_v = switching_point([classify(row) for row in steps])
        if checks or not args.magnitude:
            judge_checks(checks, offset_v)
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
