#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# bench.sh  tour_tb on the RTL, or on the routed netlist with the kit's models
# ----------------------------------------------------------------------------
# usage: tests/tour/bench.sh rtl [TOUR.v]     (rtl/tour.v unless given)
#        tests/tour/bench.sh netlist ROUTED.v
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
case "${1:-}" in
  rtl)
    [ $# -le 2 ] || { echo "usage: $0 rtl [TOUR.v] | netlist ROUTED.v" >&2; exit 2; }
    sources=("${2:-$root/rtl/tour.v}")
    [ -s "${sources[0]}" ] || { echo "bench: no RTL ${sources[0]}" >&2; exit 1; }
    ;;
  netlist)
    [ $# -eq 2 ] || { echo "usage: $0 rtl [TOUR.v] | netlist ROUTED.v" >&2; exit 2; }
    [ -s "$2" ] || { echo "bench: no routed netlist $2" >&2; exit 1; }
    : "${PDK_ROOT:?PDK_ROOT must name the kit folder}"
    kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    sources=(-DFUNCTIONAL -DUNIT_DELAY=#0.1 "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" "$2")
    ;;
  *)
    echo "usage: $0 rtl [TOUR.v] | netlist ROUTED.v" >&2; exit 2
    ;;
esac
models=()
for cell in gorvel__dfxtp_1 gorvel__mbdfxtp2_1 gorvel__mbdfxtp4_1; do
  [ -s "$root/views/verilog/$cell.v" ] || { echo "bench: no model views/verilog/$cell.v" >&2; exit 1; }
  models+=("$root/views/verilog/$cell.v")
done
iverilog -g2012 -o "$work/tour_tb" -s tour_tb "${sources[@]}" \
  "${models[@]}" "$root/tests/tour/tour_tb.v" > "$work/compile.log" 2>&1 ||
  { cat "$work/compile.log"; echo "bench: iverilog could not build the $1 bench" >&2; exit 1; }
vvp -n "$work/tour_tb" > "$work/run.log" 2>&1
status=$?
cat "$work/run.log"
[ $status -eq 0 ] && grep -q "^tour_tb: PASS$" "$work/run.log" || { echo "bench: the $1 run failed" >&2; exit 1; }
