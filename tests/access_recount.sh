#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# access_recount.sh  the counter and recount on access_limit.lef
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/access
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
platform=$FLOW_HOME/platforms/sky130hd
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

failed=0
count() {
  tclsh "$root/scripts/access/count.tcl" --work "$work/runs" --platform "$platform" \
    --kit-lef "$platform/lef/sky130_fd_sc_hd_merged.lef" "$@" \
    --cell access_limit --lef "$cases/access_limit.lef" --pins "A B C X"
}
expect() {
  local want=$1 what=$2 says=$3
  shift 3
  "$@" > "$work/out" 2>&1
  local status=$?
  if { [ "$want" = pass ] && [ $status -ne 0 ]; } || { [ "$want" = fail ] && [ $status -eq 0 ]; }; then
    echo "FAIL $what: exit $status"; cat "$work/out"; failed=1
  elif ! grep -qF -- "$says" "$work/out"; then
    echo "FAIL $what: output does not say '$says'"; cat "$work/out"; failed=1
  else
    echo "ok   $what"
  fi
}

# table: A one point, B two, C none
expect pass "table of access_limit" "24 counts" count --table "$work/access.csv"
grep -q '^access_limit,A,INPUT,alone,R0,1,0,,$' "$work/access.csv" || { echo "FAIL A is not one point"; failed=1; }
grep -q '^access_limit,B,INPUT,alone,R0,2,0,,$' "$work/access.csv" || { echo "FAIL B is not two points"; failed=1; }
grep -q '^access_limit,C,INPUT,alone,R0,0,0,,$' "$work/access.csv" || { echo "FAIL C is not a zero"; failed=1; }

# recount
expect pass "both short inputs listed" "access: miss: access_limit:C: 0 access points" \
  count --check "$work/access.csv" --pending "$cases/pending_listed"
expect fail "one point with no pending row" "access_limit:A: 1 access points (alone R0), under 2 with no access:access_limit:A row" \
  count --check "$work/access.csv" --pending "$cases/pending_short"
expect fail "pending row for a pin at two" "still lists access:access_limit:B" \
  count --check "$work/access.csv" --pending "$cases/pending_stale"
sed 's/^access_limit,B,INPUT,abut_self,MX,2,/access_limit,B,INPUT,abut_self,MX,3,/' "$work/access.csv" > "$work/moved.csv"
expect fail "count differs from the table" "access_limit/B/abut_self/MX: via 2, table says 3" \
  count --check "$work/moved.csv" --pending "$cases/pending_listed"

# double height, on its own site through -additional_sites
expect pass "double-height cell" "12 counts" \
  tclsh "$root/scripts/access/count.tcl" --work "$work/double" --platform "$platform" \
    --kit-lef "$platform/lef/sky130_fd_sc_hd_merged.lef" --table "$work/double.csv" \
    --site-lef "$cases/double_site.lef" --cell access_double --lef "$cases/access_double.lef" --pins "A B"
for row in A,INPUT,abut_dfxtp_1,MX,2,0 B,INPUT,alone,R0,4,0 B,INPUT,abut_self,MX,4,0; do
  grep -q "^access_double,$row,," "$work/double.csv" || { echo "FAIL double height: no row $row"; failed=1; }
done
grep -q "IFP-0001\] Added .* site gorvel_dbl" "$work/double/access_double/A-alone-R0/log" ||
  { echo "FAIL double height: no gorvel_dbl rows"; failed=1; }

# bad input
expect fail "pin named but missing from the LEF" "access_limit: pin Y is missing" \
  tclsh "$root/scripts/access/count.tcl" --work "$work/runs" --platform "$platform" \
    --kit-lef "$platform/lef/sky130_fd_sc_hd_merged.lef" --table "$work/other.csv" \
    --cell access_limit --lef "$cases/access_limit.lef" --pins "A B C X Y"
expect fail "reference count that does not hold" "the reference gives 2" \
  count --table "$work/other.csv" --expect access_limit/A/alone/R0=2
REAL_OPENROAD=$(command -v openroad)
export REAL_OPENROAD
PATH=$cases/dying_openroad:$PATH expect fail "OpenROAD that dies after a whole log" "OpenROAD exited with killed by SIGSEGV" \
  count --table "$work/other.csv"
[ ! -e "$work/other.csv" ] || { echo "FAIL a failed count wrote a table"; failed=1; }

exit $failed
