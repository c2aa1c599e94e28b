"""Read static noise margin from the butterflies the snm bench writes, and the bit-line kick."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

FORWARD = "v(xforward.qb)"
BACKWARD = "v(xbackward.q)"
BIT_LINE = "v(bl_backward)"
HELD = "v(vpc_source)"
FILES = {"tap": "butterfly_tap.txt", "vdd": "butterfly_vdd.txt", "float": "butterfly_float.txt"}
MIN_POINTS = 20

KICK_FILE = "kick.txt"
KICK_COLUMNS = {
    "pre_n": "v(column_pre_n)",
    "bit_line": "v(column_bl)",
    "vpc": "v(column_vpc)",
    "vref": "v(column_vref)",
    "ref_sample": "v(xsense.ref_sample)",
}
# BL is read this long after PRE_N crosses mid-supply, before a word line can rise
KICK_DELAY = 1e-9
# the deck and this post interpolate the same points, so they agree far closer than this
HELD_TOLERANCE = 0.5e-3


class ButterflyError(Exception):
    pass


def read_table(path, required):
    """Return (header, rows) of a wrdata file with vector names, the scale first."""
    path = Path(path)
    if not path.is_file():
        raise ButterflyError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ButterflyError(f"{path}: empty file")

    header = lines[0].split()
    for name in required:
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
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ButterflyError(f"{path}: the {header[0]} column does not rise monotonically")
    return header, data


def read_butterfly(path):
    """Return (sweep, forward, backward, bit_line) from a wrdata file with vector names."""
    header, data = read_table(path, (FORWARD, BACKWARD))
    bit_line = data[:, header.index(BIT_LINE)] if BIT_LINE in header else None
    return data[:, 0], data[:, header.index(FORWARD)], data[:, header.index(BACKWARD)], bit_line


def read_held(path):
    """The level the bench held behind the precharge switch, constant over the sweep."""
    header, data = read_table(path, (HELD,))
    held = data[:, header.index(HELD)]
    if np.ptp(held) > 1e-6:
        raise ButterflyError(f"{path}: {HELD} moves by {np.ptp(held) * 1e3:.3f} mV over the sweep")
    return float(held[0])


def read_kick(path):
    """Return the kick transient as a dict of arrays, time under "time"."""
    header, data = read_table(path, KICK_COLUMNS.values())
    waves = {name: data[:, header.index(column)] for name, column in KICK_COLUMNS.items()}
    waves["time"] = data[:, 0]
    return waves


def kick(time, pre_n, bit_line, vpc, supply, delay=KICK_DELAY):
    """Return (edge time, BL minus VPC) sampled delay after PRE_N first rises through supply/2."""
    time = np.asarray(time, dtype=float)
    pre_n = np.asarray(pre_n, dtype=float)
    half = supply / 2
    if not pre_n[0] < half:
        raise ButterflyError(f"PRE_N starts at {pre_n[0]:.3f} V, not below {half:.3f} V")
    above = np.flatnonzero(pre_n >= half)
    if above.size == 0:
        raise ButterflyError(f"PRE_N never rises through {half:.3f} V")
    index = above[0]
    fraction = (half - pre_n[index - 1]) / (pre_n[index] - pre_n[index - 1])
    edge = time[index - 1] + fraction * (time[index] - time[index - 1])
    sample = edge + delay
    if sample > time[-1]:
        raise ButterflyError(f"the transient ends at {time[-1] * 1e9:.3f} ns, before the sample at "
                             f"{sample * 1e9:.3f} ns")
    return edge, float(np.interp(sample, time, bit_line) - np.interp(sample, time, vpc))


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

    folder = Path(args.folder)
    try:
        curves = {name: read_butterfly(folder / file) for name, file in FILES.items()}
        results = {name: lobes(*curve[:3]) for name, curve in curves.items()}
        supply = curves["tap"][0][-1]
        waves = read_kick(folder / KICK_FILE)
        edge, bit_line_kick = kick(waves["time"], waves["pre_n"], waves["bit_line"], waves["vpc"], supply)
        _, reference_kick = kick(waves["time"], waves["pre_n"], waves["ref_sample"], waves["vref"], supply)
        held = read_held(folder / FILES["float"])
        expected = waves["vpc"][0] + bit_line_kick
        if abs(held - expected) > HELD_TOLERANCE:
            raise ButterflyError(f"the floating butterflies held BL behind {held:.4f} V, "
                                 f"but VPC plus the kick is {expected:.4f} V")
    except ButterflyError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1

    print(table(curves, supply))
    print()
    print("  precharge   Q low lobe mV   Q high lobe mV   lowest BL V")
    for name, (q_low, q_high) in results.items():
        bit_line = curves[name][3]
        lowest = f"{bit_line.min():.3f}" if bit_line is not None else "n/a"
        print(f"  {name:9s}   {q_low * 1e3:13.1f}   {q_high * 1e3:14.1f}   {lowest:>11s}")
    print()
    print(f"  PRE_N at mid-supply at {edge * 1e9:.3f} ns, BL read {KICK_DELAY * 1e9:g} ns later")
    print(f"  floating BL held at {held:.4f} V ({held / supply:.3f} VDD)")
    print()

    snm_tap = min(results["tap"]) * 1e3
    snm_vdd = min(results["vdd"]) * 1e3
    snm_float = min(results["float"]) * 1e3
    print(f"snm_mv = {snm_tap:.2f}")
    print(f"snm_vdd_mv = {snm_vdd:.2f}")
    print(f"snm_gain_mv = {snm_tap - snm_vdd:.2f}")
    print(f"kick_mv = {bit_line_kick * 1e3:.2f}")
    print(f"ref_kick_mv = {reference_kick * 1e3:.2f}")
    print(f"snm_float_mv = {snm_float:.2f}")
    print(f"snm_float_gain_mv = {snm_float - snm_vdd:.2f}")
    print(f"kick_cost_mv = {snm_tap - snm_float:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
