#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# judge_test.sh  flow/tour/judge.sh on stored log lines, whole and spoiled one way each
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
base=$root/tests/cases/tour_judge
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0

# CASE WANT SAYS EDIT: a fresh copy of the stored run, EDIT run in it, then the judge
check() {
  local name=$1 want=$2 says=$3 edit=$4
  # the repository keeps no .log or GDS files, so the run's folders are made here
  rm -rf "$work/run" && mkdir -p "$work/run/logs" "$work/run/results"
  cp "$base/floorplan.txt" "$work/run/logs/2_1_floorplan.log"
  cp "$base/route.txt" "$work/run/logs/5_2_route.log"
  cp "$base/report.txt" "$work/run/logs/6_report.log"
  for output in 6_final.odb 6_final.gds 6_final.v 6_final.def; do
    echo "stand-in for the flow's $output" > "$work/run/results/$output"
  done
  (cd "$work/run" && eval "$edit")
  "$root/flow/tour/judge.sh" "$work/run/results" "$work/run/logs" > "$work/out" 2>&1
  local status=$?
  if { [ "$want" = pass ] && [ $status -ne 0 ]; } || { [ "$want" = fail ] && [ $status -eq 0 ]; }; then
    echo "FAIL $name: exit $status"; cat "$work/out"; failed=1
  elif ! grep -qF -- "$says" "$work/out"; then
    echo "FAIL $name: output does not say '$says'"; cat "$work/out"; failed=1
  else
    echo "ok   $name"
  fi
}

check whole          pass "18% utilization; 0 detailed-route violations" ":"
# the last count is the one that stands, in either order
check last_is_zero   pass "0 detailed-route violations" ":"
check last_is_one    fail "route: 1 violations left" "printf '[INFO DRT-0199]   Number of violations = 1.\n' >> logs/5_2_route.log"
check no_count       fail "route: no violation count" "sed -i '/DRT-0199/d' logs/5_2_route.log"
check garbled_count  fail "route: cannot read" "printf '[INFO DRT-0199]   Number of violations = many.\n' >> logs/5_2_route.log"
check no_route_log   fail "route: no log" "rm logs/5_2_route.log"
check rows_not_first fail "does not show unithd as the first row" "sed -i 's/on site unithd/on site gorvel_dbl/' logs/2_1_floorplan.log"
check no_gds         fail "no 6_final.gds" "rm results/6_final.gds"
check empty_odb      fail "no 6_final.odb" ": > results/6_final.odb"
check no_area        fail "report: no design area" "sed -i '/Design area/d' logs/6_report.log"
exit $failed
