#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/viswell_logic/base
log=$work/flow.log

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make openroad yosys klayout; do
  command -v $tool > /dev/null || { echo "run.sh: $tool not found" >&2; exit 1; }
done

# Start from nothing, because ORFS does not track config.mk, and the bench times a whole run.
rm -rf "$work"
mkdir -p "$work"

status=0
/usr/bin/time -v -o "$work/time.txt" \
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" finish > "$log" 2>&1 || status=$?

if [ $status -ne 0 ]; then
  tail -n 40 "$log" >&2
  echo "run.sh: the flow failed with status $status, see $log" >&2
  exit 1
fi
for file in 6_final.odb 6_final.gds 6_final.spef; do
  [ -s "$results/$file" ] || { echo "run.sh: the flow wrote no $file" >&2; exit 1; }
done

awk -F': ' '/User time|System time|Elapsed \(wall/ { print "run.sh: " $1 ": " $2 }' "$work/time.txt" >&2
