#!/usr/bin/env bash
# Usage: flow/run.sh [WORK_DIR]   (default build/flow)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
cores=${NUM_CORES:-2}
route_cores=${ROUTE_CORES:-4}
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
logs="$work/logs/sky130hd/rx_logic/base"
record="$root/build/logic/activity/locked.txt"
cells_verilog="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# The power report at tt replays this record of the logic bench after the route, so a missing
# one stops the flow before it starts.
[ -f "$record" ] || { echo "flow/run.sh: no activity record $record (make activity)" >&2; exit 1; }

# STAGE TIMES
stage_times=()
timed() {
  local name=$1 start=$SECONDS
  shift
  "$@"
  stage_times+=("$(printf '%-22s %5d s' "$name" $((SECONDS - start)))")
}

# Wall and CPU of every step, from the last line that the flow writes into each step's log.
step_times() {
  local log line
  printf '%-24s %9s %9s %9s\n' step wall/s user/s sys/s
  for log in "$logs"/*.log; do
    line=$(grep -h '^Elapsed time:' "$log" | tail -n 1) || continue
    awk -v step="$(basename "$log" .log)" '{
      clock = $3; sub(/\[.*/, "", clock); n = split(clock, t, ":"); wall = 0
      for (i = 1; i <= n; i++) wall = wall * 60 + t[i]
      for (i = 1; i <= NF; i++) { if ($i == "user") user = $(i + 1); if ($i == "sys") sys = $(i + 1) }
      printf "%-24s %9.1f %9.1f %9.1f\n", step, wall, user, sys
    }' <<< "$line"
  done
}

# THREADS
# Idle OpenMP threads sleep at once instead of spinning. The second thread of global placement
# spun between its loops for about a quarter of the step's CPU time.
export OMP_WAIT_POLICY=PASSIVE

# STOCK FLOW
# The flow runs from the work folder, because some steps write into the current folder.
# The detailed route alone gets four threads, because it is the longest step and took about the
# same CPU time on two threads and on four. Its database came out bit for bit the same on 2 and 6
# threads, while global placement may not.
# The flow stops at the final report, which writes the database, netlist and parasitics that the
# sign-off reads. The stock finish goes on to merge a GDS that nothing reads.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/signoff" "$work/activity"
cd "$work"
flow=(-f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" DESIGN_CONFIG="$root/flow/config.mk")
timed "up to global route" make "${flow[@]}" NUM_CORES="$cores" grt
timed "detailed route" make "${flow[@]}" NUM_CORES="$route_cores" "$work/results/sky130hd/rx_logic/base/5_2_route.odb"
timed "final report" make "${flow[@]}" NUM_CORES="$cores" "$logs/6_report.log"

# ACTIVITY REPLAY
# Icarus replays the record on the routed netlist with the kit's functional cell models and no
# delays, and dumps every cell pin over the record's window of locked traffic.
replay_activity() {
  mkdir -p "$work/activity"
  iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s replay_tb -o "$work/activity/replay.vvp" \
    "$cells_verilog/primitives.v" "$cells_verilog/sky130_fd_sc_hd.v" \
    "$work/results/sky130hd/rx_logic/base/6_final.v" "$root/tb/replay_tb.sv"
  vvp -n "$work/activity/replay.vvp" +record="$record" +vcd="$work/activity/window.vcd" > "$work/activity/replay.log"
  grep '^replay ' "$work/activity/replay.log"
}
timed "activity replay" replay_activity

# SIGN-OFF TIMING
# One Liberty corner a session, so that no generated clock mixes latencies of two corners.
# The typical session gives the area and power.
flow_variable() {
  make -s -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
    DESIGN_CONFIG="$root/flow/config.mk" "print-$1" | sed -n "s/^$1: *//p" | xargs
}

signoff_timing() {
  local corner liberty activity
  mkdir -p "$work/signoff"
  for corner in slow fast typical; do
    activity=""
    case $corner in
      slow) liberty=$(flow_variable SLOW_LIB_FILES) ;;
      fast) liberty=$(flow_variable FAST_LIB_FILES) ;;
      typical) liberty=$(flow_variable TYPICAL_LIB_FILES) activity="$work/activity/window.vcd" ;;
    esac
    FLOW_RESULTS="$work/results/sky130hd/rx_logic/base" FLOW_CORNER=$corner FLOW_LIBERTY="$liberty" \
      LOGIC_SDC="$root/flow/rx_logic.sdc" FLOW_ACTIVITY="$activity" FLOW_INSTANCE_POWER="$work/signoff/instance_power.txt" \
      openroad -exit -no_init -threads "$cores" -log "$work/signoff/$corner.log" "$root/flow/sta.tcl" > /dev/null
  done
}
timed "sign-off timing" signoff_timing

# SUMMARY
echo "flow stages (wall):"
printf '  %s\n' "${stage_times[@]}"
step_times | tee "$work/step_times.txt"
