#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$root/build/cosim
rm -rf "$out"
mkdir -p "$out"
cd "$out"

# vlnggen names the library after the first argument ending in .v and does
# not recognise .sv, so the wrapper is passed in through a .v link.
ln -s ../../rtl/viswell_cosim.sv viswell_cosim.v
ngspice vlnggen -- --top-module viswell_cosim \
  ../../rtl/reset_sync.sv ../../rtl/gray_counter.sv ../../rtl/phase_decode.sv ../../rtl/sinc2_decimator.sv \
  ../../rtl/viswell_logic.sv viswell_cosim.v > vlnggen.log 2>&1

# vlnggen exits 0 on failure, so the library itself is the check.
[ -f viswell_cosim.so ] || { cat vlnggen.log >&2; exit 1; }
