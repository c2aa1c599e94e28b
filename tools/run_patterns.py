#!/usr/bin/env python3
"""Run the march deck on the random patterns at the sign-off corners in both modes, and list each run.

Writes results/patterns.csv with a row per run: the reads' errors and words, whether ngspice
finished or where it stopped, and its CPU minutes. A run that stopped or printed no figures is
listed as such, never as a pass.
"""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

CONFIG = Path("patterns/patterns.toml")
PATTERNS = ["shuffle1", "shuffle2", "shuffle3", "shuffle4"]
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
MODES = {"0": "fast", "1": "margin"}

STOP = re.compile(r"Timestep too small; time = ([0-9.eE+-]+), timestep = ([0-9.eE+-]+)"
                  r"(?:: trouble with node \"([^\"]+)\")?")
CPU = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)
FIGURE = re.compile(r"^(errors|words_read) = (\d+)\s*$", re.M)


def run_record(folder, reads):
    """One CSV row's fields from a run folder of signoff sim."""
    log = folder / "run.log"
    if not log.is_file():
        return {"status": "no run.log"}
    text = log.read_text(errors="replace")
    record = {}
    stop = STOP.search(text)
    cpu = CPU.findall(text)
    record["cpu_minutes"] = f"{float(cpu[-1]) / 60:.1f}" if cpu else ""
    if stop:
        record["status"] = "stopped"
        record["stop_ns"] = f"{float(stop.group(1)) * 1e9:.3f}"
        record["stop_step_s"] = stop.group(2)
        record["stop_node"] = stop.group(3) or ""
    elif "Simulation interrupted" in text or "No. of Data Rows" not in text:
        record["status"] = "did not finish"
    else:
        record["status"] = "finished"
    post = folder / "post.log"
    figures = dict(FIGURE.findall(post.read_text(errors="replace"))) if post.is_file() else {}
    record["errors"] = figures.get("errors", "")
    record["words_read"] = figures.get("words_read", "")
    record["words_expected"] = str(reads)
    if record["status"] == "finished" and "errors" not in figures:
        record["status"] = "finished, no figures"
    elif record["status"] == "finished" and int(figures["words_read"]) != reads:
        record["status"] = "finished, words missing"
    return record


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/patterns")
    parser.add_argument("-j", "--jobs", default="3")
    parser.add_argument("--csv", default="results/patterns.csv")
    parser.add_argument("--patterns", default=",".join(PATTERNS))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--modes", default="0,1", help="margin values: 0 fast, 1 margin")
    parser.add_argument("--collect", action="store_true", help="only collect an earlier run's folders")
    parser.add_argument("--from", dest="sources", nargs="*",
                        help="run folders to collect from, newest first (default: --out)")
    args = parser.parse_args()

    patterns = args.patterns.split(",")
    corners = args.corners.split(",")
    modes = args.modes.split(",")
    command = ["signoff", "sim", str(CONFIG), *(f"march_{name}" for name in patterns),
               "--corner", ",".join(corners), "--at", "margin=" + ",".join(modes),
               "-j", args.jobs, "--out", args.out]
    print(" ".join(command), flush=True)
    exit_code = 0 if args.collect else subprocess.run(command).returncode

    rows = []
    for name in patterns:
        reads_file = CONFIG.parent / f"{name}_reads.txt"
        if not reads_file.is_file():
            sys.exit(f"run_patterns: no {reads_file}; run tools/write_patterns.py")
        reads = sum(1 for line in reads_file.read_text().splitlines() if line.strip() and not line.startswith("#"))
        for corner in corners:
            for mode in modes:
                folders = [folder for source in (args.sources or [args.out])
                           for folder in sorted((Path(source) / "spec" / f"march_{name}").glob(f"{corner}_margin_{float(mode)}*"))
                           if (folder / "run.log").is_file()]
                record = run_record(folders[0], reads) if folders else {"status": "not run"}
                rows.append({"pattern": name, "corner": corner, "mode": MODES.get(mode, mode), **record})

    fields = ["pattern", "corner", "mode", "status", "errors", "words_read", "words_expected",
              "stop_ns", "stop_step_s", "stop_node", "cpu_minutes"]
    out = Path(args.csv)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as target:
        if args.collect:
            target.write(f"# written by tools/run_patterns.py from the run folders {' '.join(args.sources or [args.out])}\n")
        else:
            target.write(f"# written by tools/run_patterns.py from: {' '.join(command)}\n")
        writer = csv.DictWriter(target, fieldnames=fields, restval="")
        writer.writeheader()
        writer.writerows(rows)

    bad = [row for row in rows if row["status"] != "finished" or row.get("errors") != "0"]
    print(f"run_patterns: {len(rows)} runs in {out}, {len(bad)} stopped, unread or with errors; "
          f"signoff sim exited {exit_code}")
    return 1 if bad or exit_code else 0


if __name__ == "__main__":
    sys.exit(main())
