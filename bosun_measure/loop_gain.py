"""Phase margin, unity-gain frequency and DC gain of the precharge generator loop."""

import argparse
import sys

import numpy as np

from bosun_measure.wrdata import TableError, read_table, run_dir

MODES = ("fast", "margin")
SWITCHES = ("open", "closed")
CASES = {f"{mode}_{switch}": f"loop_{mode}_{switch}" for mode in MODES for switch in SWITCHES}


class LoopError(Exception):
    pass


def margins(frequency, loop):
    """Return (phase margin in degrees, unity-gain frequency in Hz, low-frequency gain in dB)."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # A negative-feedback loop starts with its phase near zero. Anything else means
    # the sign of the break or the feedback is wrong.
    if abs(phase[0]) > 45:
        raise LoopError(f"loop phase is {phase[0]:.1f} deg at {frequency[0]:g} Hz, not near 0: feedback sign is wrong")
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, below 1")

    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise LoopError(f"loop gain never falls below 1 up to {frequency[-1]:g} Hz")
    upper = below[0]
    lower = upper - 1

    # interpolate on log frequency and log magnitude
    log_f = np.log10(frequency[[lower, upper]])
    log_m = np.log10(magnitude[[lower, upper]])
    share = log_m[0] / (log_m[0] - log_m[1])
    unity = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    phase_at_unity = phase[lower] + share * (phase[upper] - phase[lower])
    return 180.0 + phase_at_unity, unity, 20 * np.log10(magnitude[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/loop.txt)")
    args = parser.parse_args(argv)
    try:
        path = args.table or run_dir() / "loop.txt"
        frequency, loops = read_table(path, list(CASES.values()), complex_values=True)
        results = {case: margins(frequency, loops[name]) for case, name in CASES.items()}
    except (TableError, LoopError) as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 1

    for case, (margin, unity, gain) in results.items():
        print(f"pm_{case}_deg = {margin:.2f}")
        print(f"ugf_{case}_mhz = {unity / 1e6:.2f}")
    for switch in SWITCHES:
        print(f"pm_{switch}_deg = {min(results[f'{mode}_{switch}'][0] for mode in MODES):.2f}")
    print(f"phase_margin_deg = {min(result[0] for result in results.values()):.2f}")
    print(f"ugf_mhz = {min(result[1] for result in results.values()) / 1e6:.2f}")
    print(f"dc_gain_db = {min(result[2] for result in results.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
