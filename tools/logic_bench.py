#!/usr/bin/env python3
"""Sequencer logic bench: the self-checking bench around the model, and the reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = Path("build/sequencer/bosun_sequencer_sim.v")

LOGIC_SOURCES = ["sim/bosun_logic_tb.sv", "model/bosun_sram_model.sv", "rtl/bosun_sequencer.sv"]
RESET_SOURCES = ["sim/bosun_reset_tb.sv", "sim/sg13g2_lgcp_1.v", str(NETLIST)]

SEED = 1
CYCLES = 50000

# held inputs of the reset runs: REQ, WE and MODE in reset, MODE changed as RST_N rises,
# RST_N released before or after the falling edge
RESET_RUNS = {
    "idle": ["+req=0"],
    "read_margin": ["+req=1", "+mode=1", "+late=1"],
    "write_mode_change": ["+req=1", "+we=1", "+flip=1"],
    "read_mode_change": ["+req=1", "+mode=1", "+flip=1", "+late=1"],
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
COUNT = re.compile(r"^\d+$")
RELAYED = 20


class BenchError(Exception):
    pass


def read_figures(text, names):
    """Counts printed as 'name = N' lines: each name exactly once, nothing else in that form."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name not in names:
            raise BenchError(f"line {number} is no figure of this bench: {line!r}")
        if not COUNT.match(value):
            raise BenchError(f"line {number} gives {name} no count: {line!r}")
        if name in figures:
            raise BenchError(f"line {number} gives {name} a second time")
        figures[name] = int(value)
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the log")
    return figures


def run(command, log, cwd):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    text = Path(log).read_text()
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} stopped with exit code {result.returncode}; "
                         f"see {log}")
    return text


def relay_failures(text, log):
    lines = [line for line in text.splitlines() if line.startswith("FAIL ")]
    for line in lines[:RELAYED]:
        print(f"  {line}")
    if len(lines) > RELAYED:
        print(f"  ... {len(lines) - RELAYED} more failures in {log}")


def logic_bench(out, seed, cycles):
    vvp = out / "logic_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(vvp)] + LOGIC_SOURCES, out / "logic_compile.log", ROOT)
    log = out / "logic_tb.log"
    text = run(["vvp", "-n", str(vvp), f"+seed={seed}", f"+cycles={cycles}"], log, ROOT)
    figures = read_figures(text, ["failures", "checks"])
    print(f"logic bench: seed {seed}, {cycles} random cycles, "
          f"{figures['failures']} failures in {figures['checks']} checks")
    relay_failures(text, log)
    return figures


def reset_test(out, seed):
    if not (ROOT / NETLIST).is_file():
        raise BenchError(f"{NETLIST} is missing; 'make sequencer' builds it")
    vvp = out / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(vvp)] + RESET_SOURCES, out / "reset_compile.log", ROOT)
    total = {"unknown_outputs": 0, "failures": 0, "checks": 0}
    for name, plusargs in RESET_RUNS.items():
        log = out / f"reset_{name}.log"
        text = run(["vvp", "-n", str(vvp), f"+seed={seed}"] + plusargs, log, ROOT)
        figures = read_figures(text, list(total))
        print(f"reset test {name}: {figures['unknown_outputs']} unknown outputs, "
              f"{figures['failures']} failures in {figures['checks']} checks")
        relay_failures(text, log)
        for key in total:
            total[key] += figures[key]
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    args = parser.parse_args(argv)
    if not args.out:
        parser.error("give --out or set SIGNOFF_DIR")
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        logic = logic_bench(out, args.seed, args.cycles)
        reset = reset_test(out, args.seed)
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {logic['failures'] + reset['failures']}")
    print(f"checks = {logic['checks'] + reset['checks']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
