#!/bin/bash
set -e -o pipefail

# FOLDER
# The argument, or build/flow; each run starts afresh.
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"

# STOCK FLOW
# Yosys's abc needs TMPDIR. The flow writes into its working folder, so it runs in $work.
export TMPDIR=/tmp
flow_home=${FLOW_HOME:-/opt/orfs/flow}
orfs=(make -C "$work" -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
start=$(date +%s)
if ! "${orfs[@]}" > "$work/flow.log" 2>&1; then
  echo "the stock flow stopped; see $work/flow.log"
  exit 1
fi

# FINAL REPORT
# The flow's run target gives the script its variables; it writes final.rpt beside the
# flow's reports.
if ! "${orfs[@]}" run RUN_SCRIPT="$root/flow/final.tcl" RUN_LOG_NAME_STEM=final > "$work/final.log" 2>&1; then
  echo "the final report stopped; see $work/final.log"
  exit 1
fi
echo "flow wall time $(( $(date +%s) - start )) s"
