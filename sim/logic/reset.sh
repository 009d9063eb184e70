#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-$root/build/logic}
sources=("$root"/rtl/{reset_sync,gray_counter,phase_decode,sinc2_decimator,viswell_logic}.sv)
mkdir -p "$out"

if ! iverilog -g2012 -o "$out/reset_test.vvp" "$root/sim/logic/reset_test.sv" "${sources[@]}" \
    > "$out/reset_iverilog.log" 2>&1; then
  cat "$out/reset_iverilog.log" >&2
  exit 1
fi
if ! vvp -n "$out/reset_test.vvp" > "$out/reset_test.log" 2>&1; then
  cat "$out/reset_test.log" >&2
  exit 1
fi

# A run that stops early has no finish line and must not read as zero.
pattern='^reset test finished: ([0-9]+) edges checked, ([0-9]+) words, ([0-9]+) unknown output bits$'
line=$(grep -E "$pattern" "$out/reset_test.log" || true)
if [[ ! $line =~ $pattern ]]; then
  echo "reset test: no finish line in $out/reset_test.log" >&2
  exit 1
fi
if (( BASH_REMATCH[2] < 2 )); then
  echo "reset test: ${BASH_REMATCH[2]} words seen, 2 needed" >&2
  exit 1
fi

echo "unknown_outputs = ${BASH_REMATCH[3]}"
