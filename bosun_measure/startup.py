"""Start-up time of the precharge generator: VDD at 90% to VPC within a band of its tap for good."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from bosun_measure.wrdata import TableError, read_table, run_dir

BAND = 0.020
MODES = ("fast", "margin")
RAMPS = {"10ns": 10e-9, "1us": 1e-6, "100us": 100e-6}
SETTLED_TAIL = 1e-6


class StartupError(Exception):
    pass


def supply_high(time, supply, vdd):
    """Return the seconds at which the supply first crosses 0.9 vdd."""
    high = np.nonzero(supply >= 0.9 * vdd)[0]
    if high.size == 0:
        raise StartupError(f"supply never reaches 90% of {vdd} V (highest {supply.max():.3f} V)")
    first = high[0]
    if first == 0:
        raise StartupError("supply is above 90% at the first point, so no ramp was simulated")
    share = (0.9 * vdd - supply[first - 1]) / (supply[first] - supply[first - 1])
    return time[first - 1] + share * (time[first] - time[first - 1])


def settle_time(time, supply, vpc, tap, vdd, band=BAND, tail=SETTLED_TAIL):
    """Return seconds from the supply's first crossing of 0.9 vdd to VPC staying within band of tap."""
    start = supply_high(time, supply, vdd)

    error = np.abs(vpc - tap)
    outside = np.nonzero(error > band)[0]
    if outside.size and outside[-1] == len(time) - 1:
        raise StartupError(f"VPC is {1e3 * error[-1]:.1f} mV from its tap at the end of the run, never settled")
    if outside.size:
        last = outside[-1]
        share = (error[last] - band) / (error[last] - error[last + 1])
        settled = time[last] + share * (time[last + 1] - time[last])
    else:
        settled = time[0]
    if time[-1] - settled < tail:
        raise StartupError(f"VPC settles at {1e6 * settled:.2f} us, less than {1e6 * tail:.1f} us before the end")
    return max(settled, start) - start


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?",
                        help="folder of the wrdata files startup_RAMP.txt (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="nominal supply (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("startup: no supply given (--vdd or SIGNOFF_VDD)", file=sys.stderr)
        return 1
    try:
        folder = Path(args.folder) if args.folder else run_dir()
        names = ["v(vdd)"] + [name for mode in MODES for name in (f"v(vpc_{mode})", f"vtap_{mode}")]
        seconds = {}
        for ramp, seconds_up in RAMPS.items():
            time, vectors = read_table(folder / f"startup_{ramp}.txt", names)

            # A table left from another run would pass unnoticed, so check its ramp.
            high = supply_high(time, vectors["v(vdd)"], vdd)
            if not 0.8 < high / (0.9 * seconds_up) < 1.2:
                raise StartupError(f"startup_{ramp}.txt: supply reaches 90% at {1e6 * high:.4g} us, "
                                   f"not after a {ramp} ramp")
            for mode in MODES:
                try:
                    seconds[ramp, mode] = settle_time(time, vectors["v(vdd)"], vectors[f"v(vpc_{mode})"],
                                                      vectors[f"vtap_{mode}"], vdd)
                except StartupError as error:
                    raise StartupError(f"{ramp} ramp, {mode} mode: {error}")
    except (TableError, StartupError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    for mode in MODES:
        print(f"settle_{mode}_us = {max(seconds[ramp, mode] for ramp in RAMPS) * 1e6:.3f}")
    for ramp in RAMPS:
        print(f"settle_ramp_{ramp}_us = {max(seconds[ramp, mode] for mode in MODES) * 1e6:.3f}")
    print(f"settle_us = {max(seconds.values()) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
