#!/usr/bin/env bash
# Build the sequencer co-simulation library
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/seq"
library=ldo_sequencer_cosim.so
vlnggen="${VLNGGEN:-$(dirname "$(command -v ngspice)")/../share/ngspice/scripts/vlnggen}"

# Start from an empty folder
echo "build_cosim: cleaning $out"
rm -rf "$out"
mkdir -p "$out"
cd "$out"

# Verilate and compile through ngspice
# vlnggen names its output after the first .v argument and writes a bare
# ".so" when every source is .sv, so the result is renamed below.
echo "build_cosim: running vlnggen"
ngspice -b "$vlnggen" -- -Wall --top-module ldo_sequencer_cosim \
  "$root/rtl/ldo_sequencer_cosim.sv" "$root/rtl/ldo_sequencer.sv" > vlnggen.log 2>&1 \
  || { cat vlnggen.log; exit 1; }

# Check the result
# vlnggen exits with status 0 even when Verilator or g++ fails.
if [[ ! -f .so ]]; then
  cat vlnggen.log
  echo "build_cosim: no library was built" >&2
  exit 1
fi
mv .so "$library"
echo "build_cosim: built $out/$library"
