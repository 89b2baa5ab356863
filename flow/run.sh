#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
base="${SIGNOFF_DIR:-$root/build/sequencer/flow}"
mkdir -p "$base"
run="$(cd "$base" && pwd)/work"
platform="${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2"
results="$run/orfs/results/ihp-sg13g2/ldo_sequencer/base"
reports="$run/orfs/reports/ihp-sg13g2/ldo_sequencer/base"
logs="$run/orfs/logs/ihp-sg13g2/ldo_sequencer/base"

# Keep abc away from long temporary paths
export TMPDIR=/tmp

# Start from an empty work folder
rm -rf "$run"
mkdir -p "$run/orfs"

# Synthesise, place and route
echo "sequencer_flow: running the flow in $run/orfs"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run/orfs" NUM_CORES=2 finish \
  > "$run/flow.log" 2>&1 || { tail -40 "$run/flow.log"; echo "sequencer_flow: the flow failed" >&2; exit 1; }

# Check the GDS with the platform's full KLayout deck
# The density rules are switched off because they hold for the whole chip
# and its fill, not for a block of 140 um.
echo "sequencer_flow: running KLayout DRC"
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$run/drc.lyrdb" -rd densityRules=false \
  -rd threads=1 -r "$platform/drc/sg13g2_maximal.lydrc" > "$run/drc.log" 2>&1 \
  || { tail -40 "$run/drc.log"; echo "sequencer_flow: DRC failed to run" >&2; exit 1; }

# Time each corner on its own
for corner in slow fast; do
  echo "sequencer_flow: timing the $corner corner"
  library="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
  [[ $corner == fast ]] && library="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
  TIMING_CORNER=$corner TIMING_LIB=$library TIMING_ODB="$results/6_final.odb" TIMING_SDC="$root/flow/constraint.sdc" \
    TIMING_RCX="$platform/rcx_patterns.rules" TIMING_SPEF="$run/$corner.spef" \
    openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$run/timing_$corner.log" 2>&1 \
    || { tail -40 "$run/timing_$corner.log"; echo "sequencer_flow: timing failed at $corner" >&2; exit 1; }
done

# Print the figures
python3 "$root/benches/sequencer_flow.py" --route-log "$logs/5_2_route.log" --route-report "$reports/5_route_drc.rpt" \
  --drc-report "$run/drc.lyrdb" --drc-log "$run/drc.log" --slow "$run/timing_slow.log" --fast "$run/timing_fast.log"
