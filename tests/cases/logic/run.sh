#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../../.." && pwd)
out=$root/build/logic
sources=("$root"/rtl/{reset_sync,gray_counter,phase_decode,sinc2_decimator,viswell_logic}.sv)
mkdir -p "$out"

# LINT AND LATCH CHECK
# The co-simulation wrapper leaves word and word_valid open, so it is linted
# without the empty-pin warning after the whole top has been linted.
verilator --lint-only -Wall --top-module viswell_logic "${sources[@]}"
verilator --lint-only -Wall -Wno-PINCONNECTEMPTY --top-module viswell_cosim "${sources[@]}" "$root/rtl/viswell_cosim.sv"
yosys -q -p "read_verilog -sv ${sources[*]}; synth -top viswell_logic -flatten; select -assert-none t:\$dlatch t:\$_DLATCH*"

# SIMULATION
iverilog -g2012 -o "$out/tb_viswell_logic.vvp" "$root/tests/cases/logic/tb_viswell_logic.sv" "${sources[@]}"

# Each case is a line of plusargs: ring frequency in MHz, seed, optional
# start time in ns, decimated words to check, and a frequency step (to, in
# MHz, at step, in ns). The 250 MHz case at 1.2 ns puts ring edges on the
# sample clock edges so the sampler decides at random. The steps fall inside
# the windows of two words each, and 263 MHz saturates the word.
failed=0
while read -r -a args; do
  log=$(vvp -n "$out/tb_viswell_logic.vvp" "${args[@]}")
  grep '^freq' <<<"$log"
  if ! grep -q '^PASS$' <<<"$log"; then
    grep -m 5 '^ERROR' <<<"$log" || true
    failed=1
  fi
done <<'CASES'
+freq=5 +seed=1 +words=3
+freq=20 +seed=2
+freq=47.3 +seed=3 +words=3
+freq=99.99 +seed=4
+freq=123.4 +seed=1 +words=3
+freq=123.4 +seed=2
+freq=200 +seed=5 +words=1
+freq=250 +seed=6
+freq=250 +seed=1 +start=1.2 +words=3
+freq=80 +seed=7 +to=130 +step=171234.5 +words=3
+freq=200 +seed=8 +to=60 +step=262345.6 +words=3
+freq=263 +seed=4 +words=2
CASES

exit $failed
