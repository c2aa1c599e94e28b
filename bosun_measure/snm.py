"""Read static noise margin from the butterflies the snm bench writes."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

FORWARD = "v(xforward.qb)"
BACKWARD = "v(xbackward.q)"
BIT_LINE = "v(bl_backward)"
FILES = {"tap": "butterfly_tap.txt", "vdd": "butterfly_vdd.txt"}
MIN_POINTS = 20


class ButterflyError(Exception):
    pass


def read_butterfly(path):
    """Return (sweep, forward, backward, bit_line) from a wrdata file with vector names."""
    path = Path(path)
    if not path.is_file():
        raise ButterflyError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ButterflyError(f"{path}: empty file")

    header = lines[0].split()
    for name in (FORWARD, BACKWARD):
        if name not in header:
            raise ButterflyError(f"{path}: header has no {name}: {lines[0].strip()!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ButterflyError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ButterflyError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ButterflyError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise ButterflyError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")

    data = np.array(rows)
    sweep = data[:, 0]
    if np.any(np.diff(sweep) <= 0):
        raise ButterflyError(f"{path}: the sweep column does not rise monotonically")
    bit_line = data[:, header.index(BIT_LINE)] if BIT_LINE in header else None
    return sweep, data[:, header.index(FORWARD)], data[:, header.index(BACKWARD)], bit_line


def lobes(sweep, forward, backward):
    """Largest square side of each lobe, in volts, as (q_low, q_high).

    forward is QB against Q = sweep, backward is Q against QB = sweep. We rotate both
    curves by 45 degrees and take the largest vertical gap in each lobe over root 2
    (Seevinck's method), which holds for falling transfer curves. A lobe that has
    closed gives zero or a negative side.
    """
    sweep = np.asarray(sweep, dtype=float)
    root2 = math.sqrt(2.0)

    # forward: X = Q = sweep, Y = QB = forward; backward: X = backward, Y = sweep
    u_forward = (sweep - forward) / root2
    v_forward = (sweep + forward) / root2
    u_backward = (backward - sweep) / root2
    v_backward = (backward + sweep) / root2

    order_forward = np.argsort(u_forward, kind="stable")
    order_backward = np.argsort(u_backward, kind="stable")
    low = max(u_forward.min(), u_backward.min())
    high = min(u_forward.max(), u_backward.max())
    if not high > low:
        raise ButterflyError("the two curves do not overlap after rotation")
    u = np.linspace(low, high, 20001)
    gap = (np.interp(u, u_forward[order_forward], v_forward[order_forward])
           - np.interp(u, u_backward[order_backward], v_backward[order_backward]))

    # u < 0 is the lobe with Q low and QB high
    q_low = gap.max() / root2
    q_high = -gap.min() / root2
    return q_low, q_high


def snm(sweep, forward, backward):
    return min(lobes(sweep, forward, backward))


def table(curves, supply):
    """A coarse printed butterfly, one row per tenth of the supply."""
    names = list(curves)
    head = "  sweep V" + "".join(f"  {name + ' QB(Q)':>11s}  {name + ' Q(QB)':>11s}" for name in names)
    out = ["read butterflies, forced node against the answering node", head]
    for level in np.linspace(0.0, supply, 11):
        row = f"  {level:7.3f}"
        for name in names:
            sweep, forward, backward = curves[name][:3]
            row += f"  {np.interp(level, sweep, forward):11.3f}  {np.interp(level, sweep, backward):11.3f}"
        out.append(row)
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder with the butterfly files (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print("snm: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        curves = {name: read_butterfly(Path(args.folder) / file) for name, file in FILES.items()}
        results = {name: lobes(*curve[:3]) for name, curve in curves.items()}
    except ButterflyError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1

    supply = curves["tap"][0][-1]
    print(table(curves, supply))
    print()
    print("  precharge   Q low lobe mV   Q high lobe mV   lowest BL V")
    for name, (q_low, q_high) in results.items():
        bit_line = curves[name][3]
        lowest = f"{bit_line.min():.3f}" if bit_line is not None else "n/a"
        print(f"  {name:9s}   {q_low * 1e3:13.1f}   {q_high * 1e3:14.1f}   {lowest:>11s}")
    print()

    snm_tap = min(results["tap"]) * 1e3
    snm_vdd = min(results["vdd"]) * 1e3
    print(f"snm_mv = {snm_tap:.2f}")
    print(f"snm_vdd_mv = {snm_vdd:.2f}")
    print(f"snm_gain_mv = {snm_tap - snm_vdd:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
