#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../../.." && pwd)
out=$root/build/logic
sources=("$root"/rtl/{reset_sync,gray_counter,phase_decode,viswell_logic}.sv)
mkdir -p "$out"

# LINT AND LATCH CHECK
verilator --lint-only -Wall --top-module viswell_cosim "${sources[@]}" "$root/rtl/viswell_cosim.sv"
yosys -q -p "read_verilog -sv ${sources[*]}; synth -top viswell_logic -flatten; select -assert-none t:\$dlatch t:\$_DLATCH*"

# SIMULATION
iverilog -g2012 -o "$out/tb_viswell_logic.vvp" "$root/tests/cases/logic/tb_viswell_logic.sv" "${sources[@]}"

# Ring frequency in MHz, seed and optional start time in ns. The last case
# puts ring edges on the sample clock edges so the sampler decides at random.
failed=0
while read -r freq seed start; do
  args=(+freq="$freq" +seed="$seed")
  [ -n "$start" ] && args+=(+start="$start")
  log=$(vvp -n "$out/tb_viswell_logic.vvp" "${args[@]}")
  echo "$log" | grep '^freq'
  echo "$log" | grep -q '^PASS$' || { echo "$log" | grep '^ERROR' | head -5; failed=1; }
done <<'CASES'
5 1
20 2
47.3 3
99.99 4
123.4 1
123.4 2
200 5
250 6
250 1 1.2
CASES

exit $failed
