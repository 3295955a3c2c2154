#!/usr/bin/env bash
# Takes rtl/wake_seq.sv through the stock ORFS flow for ihp-sg13g2 into build/flow.
set -euo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"

# a fresh run each time, so no stage is taken from an older RTL
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  SCHKOMP_ROOT="$root" \
  WORK_HOME="$work" \
  NUM_CORES="${FLOW_CORES:-4}" \
  finish > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  echo "flow: ORFS failed, see $work/flow.log" >&2
  exit 1
}

results=$work/results/ihp-sg13g2/wake_seq/base
for file in 1_2_yosys.v 6_final.v 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || { echo "flow: $results/$file is missing" >&2; exit 1; }
done

# the platform lists the clock gate as dont-use, which reaches only abc
grep -q '^ *sg13g2_lgcp_1 ' "$results/6_final.v" || { echo "flow: the clock gate sg13g2_lgcp_1 is gone from 6_final.v" >&2; exit 1; }
