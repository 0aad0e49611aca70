#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# floorplan_test.sh  rows_unithd_first.tcl and tapcell.tcl in OpenROAD
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0

# NAME WANT SAYS ROWS_HOOK TAP_CELL
run() {
  local name=$1 want=$2 says=$3
  mkdir -p "$work/$name"
  (cd "$work/$name" && HOOK_ROWS=$4 HOOK_TAPS=$root/flow/tapcell.tcl SITE_LEF=$root/views/lef/gorvel_site.lef \
     TAP_CELL_NAME=$5 openroad -no_init -exit "$root/tests/tour/floorplan.tcl") > "$work/out" 2>&1
  local status=$?
  if { [ "$want" = pass ] && [ $status -ne 0 ]; } || { [ "$want" = fail ] && [ $status -eq 0 ]; } ||
     { [ "$want" = fail ] && grep -q "^floorplan: " "$work/out"; }; then
    echo "FAIL $name: exit $status"; cat "$work/out"; failed=1
  elif ! grep -qF -- "$says" "$work/out"; then
    echo "FAIL $name: output does not say '$says'"; cat "$work/out"; failed=1
  else
    echo "ok   $name"
  fi
}

# 16 unithd rows first; taps 65 sites (29,900 dbu) apart at the same x in every row
run hooks pass "first row ROW_8 on site unithd" "$root/flow/rows_unithd_first.tcl" sky130_fd_sc_hd__tapvpwrvgnd_1
grep -q "^floorplan: 16 rows with taps at 5520 35420 65320, pitches 29900$" "$work/out" ||
  { echo "FAIL hooks: taps not at 5.52, 35.42 and 65.32 um in all 16 rows"; cat "$work/out"; failed=1; }

# the planted bug makes the rows in the order wanted, which the database lists backwards
mkdir -p "$work/copy/flow" && cp "$root/flow/rows_unithd_first.tcl" "$work/copy/flow/"
patch -s -d "$work/copy" -p1 < "$root/tests/tour/rows_not_reversed.patch" || { echo "FAIL the patch does not apply"; exit 1; }
run rows_wrong fail "the first row is on gorvel_dbl, not unithd" "$work/copy/flow/rows_unithd_first.tcl" sky130_fd_sc_hd__tapvpwrvgnd_1

# a tap master that the libraries do not hold
run no_tap_master fail "tapcell.tcl: no master sky130_fd_sc_hd__tapvpwrvgnd_9" "$root/flow/rows_unithd_first.tcl" sky130_fd_sc_hd__tapvpwrvgnd_9
exit $failed
