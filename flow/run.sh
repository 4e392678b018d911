#!/usr/bin/env bash
# Usage: flow/run.sh [WORK_DIR]   (default build/flow)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
cores=${NUM_CORES:-2}
route_cores=${ROUTE_CORES:-8}
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

# STOCK FLOW
# The flow runs from the work folder, because some steps write into the current folder.
# The detailed route alone gets more threads, because it takes half of the flow's time on two, and
# in CI it shares the machine with the transistor lanes. Its database came out bit for bit the same
# on 2 and 6 threads, while global placement may not.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/signoff"
cd "$work"
flow=(-f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" DESIGN_CONFIG="$root/flow/config.mk")
make "${flow[@]}" NUM_CORES="$cores" grt
make "${flow[@]}" NUM_CORES="$route_cores" "$work/results/sky130hd/rx_logic/base/5_2_route.odb"
make "${flow[@]}" NUM_CORES="$cores" finish

# SIGN-OFF TIMING
# One Liberty corner a session, so that no generated clock mixes latencies of two corners.
# The typical session gives the area and power.
flow_variable() {
  make -s -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
    DESIGN_CONFIG="$root/flow/config.mk" "print-$1" | sed -n "s/^$1: *//p" | xargs
}

mkdir -p "$work/signoff"
for corner in slow fast typical; do
  case $corner in
    slow) liberty=$(flow_variable SLOW_LIB_FILES) ;;
    fast) liberty=$(flow_variable FAST_LIB_FILES) ;;
    typical) liberty=$(flow_variable TYPICAL_LIB_FILES) ;;
  esac
  FLOW_RESULTS="$work/results/sky130hd/rx_logic/base" FLOW_CORNER=$corner FLOW_LIBERTY="$liberty" \
    LOGIC_SDC="$root/flow/rx_logic.sdc" \
    openroad -exit -no_init -threads "$cores" -log "$work/signoff/$corner.log" "$root/flow/sta.tcl" > /dev/null
done
