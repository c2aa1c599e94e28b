#!/usr/bin/env bash
# Run the stock ORFS flow on the sequencer, RTL to routed design, into one folder.
set -euo pipefail

out=${1:?usage: flow/run_flow.sh OUT_DIR}
project=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$out"
out=$(cd "$out" && pwd)

: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT

# two threads at most, and the tools on PATH rather than an ORFS build of its own
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$project/flow/config.mk" \
  WORK_HOME="$out" NUM_CORES=2 \
  OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta || true)" \
  YOSYS_EXE="$(command -v yosys)" \
  finish

# routed timing, one corner to a session
results="$out/results/ihp-sg13g2/bosun_sequencer/base"
mkdir -p "$out/timing"
for corner in slow fast; do
  CORNER=$corner RESULTS_DIR="$results" SDC="$project/flow/bosun_sequencer.sdc" \
    KIT_LIB="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" REPORT_DIR="$out/timing" \
    openroad -exit -no_init -threads 2 "$project/flow/report.tcl" > "$out/timing/$corner.log" 2>&1 \
    || { tail -20 "$out/timing/$corner.log"; exit 1; }
done
