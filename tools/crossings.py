#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings of crossings/crossings.toml and keep the figures.

Writes results/crossings.csv: signoff's values.csv of the run, with the row's limit and the
status that signoff printed for the row in table.md, which is its worst over all crossings.
"""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("crossings/crossings.toml")
CORNERS = ["ss_cold_bcs", "ff_hot_low_wcs", "ff_hot_low_bcs", "ss_hot_high_wcs", "ff_cold_high_bcs"]
BENCHES = ["write", "snm", "kick", "settle", "ota", "startup", "mode_change", "seq_delay", "leakage"]


def rows_of(config):
    """{row name: (about, limit text)} from a configuration and the files it includes."""
    data = tomllib.loads(config.read_text())
    rows = {}
    if "include" in data:
        rows.update(rows_of(Path(data["include"])))
    for spec in data.get("spec", []):
        limit = " and ".join(f"{key} {spec[key]}" for key in ("min", "max") if key in spec)
        rows[spec["name"]] = (spec.get("about", ""), limit)
    return rows


def statuses(table):
    """{about text: status} from signoff's table.md."""
    found = {}
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip().replace("\\|", "|")
                 for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
        if len(cells) != 8:
            raise SystemExit(f"crossings: unexpected line in {table}: {line!r}")
        found[cells[0]] = cells[7]
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("-j", "--jobs", default="4")
    parser.add_argument("--csv", default="results/crossings.csv")
    parser.add_argument("--collect", action="store_true", help="only collect the figures of an earlier run")
    args = parser.parse_args()

    command = ["signoff", "sim", str(CONFIG), *BENCHES, "--corner", ",".join(CORNERS),
               "--samples", "0", "-j", args.jobs, "--out", args.out]
    print(" ".join(command), flush=True)
    exit_code = 0 if args.collect else subprocess.run(command).returncode

    folder = Path(args.out) / "spec"
    values, table = folder / "values.csv", folder / "table.md"
    if not values.is_file() or not table.is_file():
        sys.exit(f"crossings: no values.csv or table.md in {folder}")
    rows = rows_of(CONFIG)
    row_status = statuses(table)
    with values.open() as source:
        records = list(csv.DictReader(source))
    if not records:
        sys.exit("crossings: the run printed no figure")

    out = Path(args.csv)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as target:
        writer = csv.writer(target)
        target.write(f"# written by tools/crossings.py from: {' '.join(command)}\n")
        writer.writerow(["row", "where", "value", "unit", "netlist", "limit", "row_status_over_all_crossings"])
        for record in records:
            about, limit = rows.get(record["row"], ("", ""))
            writer.writerow([record["row"], record["where"], record["value"], record["unit"],
                             record["netlist"], limit, row_status.get(about, "not in table.md")])
    print(f"crossings: {len(records)} figures in {out}; signoff sim exited {exit_code}")
    return exit_code


if __name__ == "__main__":
    sys.exit(main())
