#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# judge.sh  what a finished tour run must show: RESULTS_DIR LOGS_DIR
# ----------------------------------------------------------------------------
# Every flow output is there, the floorplan hook put unithd first, detailed routing
# ended with no violation, and the final report gives the design area.
set -u
[ $# -eq 2 ] || { echo "usage: $0 RESULTS_DIR LOGS_DIR" >&2; exit 2; }
results=$1
logs=$2
fail() { echo "tour: $1" >&2; exit 1; }

for output in 6_final.odb 6_final.gds 6_final.v 6_final.def; do
  [ -s "$results/$output" ] || fail "no $output from the flow in $results"
done

[ -f "$logs/2_1_floorplan.log" ] || fail "floorplan: no log $logs/2_1_floorplan.log"
grep -q "^rows_unithd_first.tcl: .* first row .* on site unithd$" "$logs/2_1_floorplan.log" ||
  fail "floorplan: the log does not show unithd as the first row"

[ -f "$logs/5_2_route.log" ] || fail "route: no log $logs/5_2_route.log"
counts=$(grep -c "\[INFO DRT-0199\]" "$logs/5_2_route.log")
violations=$(sed -n 's/^\[INFO DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$violations" ] || fail "route: no violation count (DRT-0199) in $logs/5_2_route.log"
last=$(grep "\[INFO DRT-0199\]" "$logs/5_2_route.log" | tail -1)
[[ $last =~ ^\[INFO\ DRT-0199\]\ *Number\ of\ violations\ =\ [0-9]+\.$ ]] || fail "route: cannot read '$last'"
[ "$violations" -eq 0 ] || fail "route: $violations violations left after the iteration limit ($counts counts in the log)"

[ -f "$logs/6_report.log" ] || fail "report: no log $logs/6_report.log"
area=$(grep -h "^Design area [0-9.]* um^2 [0-9.]*% utilization\.$" "$logs/6_report.log" | tail -1 | sed "s/\.$//")
[ -n "$area" ] || fail "report: no design area in $logs/6_report.log"
echo "tour: $area; 0 detailed-route violations"
