#!/usr/bin/env python3
"""Minutes that each bench of a signoff run took, from the times its run folders were written.

A run's time is taken from its deck (run.sp, written just before ngspice starts) to its log
(run.log, last written when ngspice ends), or for a command bench from its command line
(command.log.cmd) to its log (command.log), so it is wall time on a loaded machine.
"""

import argparse
import sys
from pathlib import Path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default="build/signoff/bosun_sram")
    args = parser.parse_args()
    spec = Path(args.folder) / "spec"
    if not spec.is_dir():
        sys.exit(f"bench_minutes: no spec folder in {args.folder}")
    table = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        times = []
        for start_name, end_name in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
            for start in bench.rglob(start_name):
                log = start.with_name(end_name)
                if not log.is_file():
                    sys.exit(f"bench_minutes: {start} has no {end_name}")
                times.append(max(0.0, log.stat().st_mtime - start.stat().st_mtime))
        if times:
            table.append((bench.name, len(times), sum(times) / 60, max(times) / 60))
    if not table:
        sys.exit(f"bench_minutes: no run folder under {spec}")
    print("| Bench | Runs | Minutes, all runs | Minutes, longest run |")
    print("|---|---|---|---|")
    for name, runs, total, longest in table:
        print(f"| {name} | {runs} | {total:.1f} | {longest:.1f} |")
    print(f"| all | {sum(row[1] for row in table)} | {sum(row[2] for row in table):.1f} | |")


if __name__ == "__main__":
    main()
