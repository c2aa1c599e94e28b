#!/usr/bin/env python3
"""Sequencer flow bench: the stock ORFS flow to a routed design, and its slacks and route violations."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_SCRIPT = ROOT / "flow" / "run_flow.sh"
DESIGN = Path("ihp-sg13g2") / "bosun_sequencer" / "base"
TIMEOUT_S = 25 * 60

# what the flow leaves in its folder; cleared first so that no report survives from a run before
FLOW_FOLDERS = ["logs", "objects", "reports", "results", "timing"]

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
PATH_ENDS = re.compile(r"^Startpoint: (\S+).*?^Endpoint: (\S+).*?^\s*(-?\d+\.\d+)\s+slack", re.MULTILINE | re.DOTALL)


class BenchError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise BenchError(f"{what}: '{text}' is not a finite number")
    return value


def worst_slack(report, side):
    if not report.is_file():
        raise BenchError(f"the flow wrote no {report}")
    text = report.read_text()
    found = WORST_SLACK.findall(text)
    if len(found) != 1 or found[0][0] != side:
        raise BenchError(f"{report}: expected one 'worst slack {side}' line, found {len(found)}")
    paths = PATH_ENDS.findall(text)
    worst = min(paths, key=lambda path: float(path[2])) if paths else None
    return number(found[0][1], f"{report.name} worst slack"), worst


def route_violations(out):
    metrics = out / "logs" / DESIGN / "5_2_route.json"
    if not metrics.is_file():
        raise BenchError(f"the flow wrote no {metrics}")
    try:
        value = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    except json.JSONDecodeError as error:
        raise BenchError(f"{metrics}: {error}") from None
    if not isinstance(value, int) or value < 0:
        raise BenchError(f"{metrics}: no count of detailed-route violations")
    return value


def run_flow(out):
    for folder in FLOW_FOLDERS:
        shutil.rmtree(out / folder, ignore_errors=True)
    out.mkdir(parents=True, exist_ok=True)
    log = out / "flow.log"
    with log.open("w") as stream:
        try:
            done = subprocess.run([str(FLOW_SCRIPT), str(out)], cwd=ROOT, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"the flow took more than {TIMEOUT_S // 60} minutes; see {log}") from None
    if done.returncode != 0:
        tail = log.read_text().splitlines()[-15:]
        raise BenchError("the flow failed:\n" + "\n".join(tail) + f"\nsee {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--reuse", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args()

    out = args.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        print("flow_bench: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    out = Path(out).resolve()

    try:
        if not args.reuse:
            run_flow(out)
        setup, setup_path = worst_slack(out / "timing" / "slow.rpt", "max")
        hold, hold_path = worst_slack(out / "timing" / "fast.rpt", "min")
        violations = route_violations(out)
    except BenchError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    for label, path in (("setup, slow", setup_path), ("hold, fast", hold_path)):
        if path:
            print(f"worst {label}: {path[0]} to {path[1]}, slack {path[2]} ns", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
