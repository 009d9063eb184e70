#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-${SIGNOFF_DIR:-$root/build/logic}}
model=$root/tests/cases/logic/model_tt.txt
sources=("$root"/model/viswell_model.sv "$root"/sim/logic/logic_tb.sv
         "$root"/rtl/{reset_sync,gray_counter,phase_decode,sinc2_decimator,viswell_logic}.sv)
mkdir -p "$out"
[ -f "$model" ] || { echo "logic bench: no model parameters $model" >&2; exit 1; }

# SELF-CHECKING BENCH (VERILATOR)
if ! verilator --binary --timing -O2 -Wno-fatal --top-module logic_tb -Mdir "$out/logic_obj" \
    -o logic_tb "${sources[@]}" > "$out/logic_build.log" 2>&1; then
  cat "$out/logic_build.log" >&2
  exit 1
fi
if ! "$out/logic_obj/logic_tb" +model="$model" +seed=1 > "$out/logic_tb.log" 2>&1; then
  cat "$out/logic_tb.log" >&2
  exit 1
fi

# A run that stops early has no finish line and must not read as zero failures.
grep -q '^logic bench finished: ' "$out/logic_tb.log" || {
  echo "logic bench: no finish line in $out/logic_tb.log" >&2; exit 1; }
grep -E '^failures = [0-9]+$' "$out/logic_tb.log"

# RESET TEST (ICARUS)
"$root/sim/logic/reset.sh" "$out"
