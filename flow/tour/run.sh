#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  the tour block through OpenROAD-flow-scripts, in its own folder
# ----------------------------------------------------------------------------
# usage: flow/tour/run.sh WORK_DIR JOBS
# Fails with the step and the reason where the flow stops, where flow/tour/judge.sh
# refuses the outputs or logs, or where the routed netlist fails the tour bench.
set -u
[ $# -eq 2 ] || { echo "usage: $0 WORK_DIR JOBS" >&2; exit 2; }
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
jobs=$2
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
results=$work/results/sky130hd/tour/base
logs=$work/logs/sky130hd/tour/base

fail() { echo "tour: $1" >&2; exit 1; }

# every run starts from nothing, so that no output of an older run is taken for this one's
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/tour/config.mk" WORK_HOME="$work" \
       GORVEL_ROOT="$root" NUM_CORES="$jobs" > "$work/flow.log" 2>&1; then
  step=$(grep -o 'do-[0-9a-z_]*' "$work/flow.log" | tail -1)
  reason=$(grep -m1 -E '^\[ERROR|^Error' "$work/flow.log")
  fail "the flow stopped at ${step#do-}: ${reason:-see $work/flow.log}"
fi
seconds=$(( $(date +%s) - start ))

"$root/flow/tour/judge.sh" "$results" "$logs" || exit 1

# the routed netlist does what the RTL does
"$root/tests/tour/bench.sh" netlist "$results/6_final.v" > "$work/bench.log" 2>&1 ||
  { cat "$work/bench.log"; fail "bench: the routed netlist does not do what the RTL does"; }
echo "tour: flow $seconds s, $(grep -c '^ *gorvel__\|^ *sky130_fd_sc_hd__' "$results/6_final.v") cells in the routed netlist, $(grep 'vectors compared' "$work/bench.log")"
