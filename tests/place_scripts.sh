#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# place_scripts.sh  place_time.sh and place_pilot.sh on stub reports
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/place_scripts
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0
fail() { echo "FAIL: $1"; failed=1; }

# one row, field by field
"$root/scripts/place_time.sh" "$work/one.csv" "$cases/cheap.json" || fail "place_time refused a good report"
grep -qx "cheap,10,8,12,10.0,1000000,3000000000" "$work/one.csv" || fail "place_time row: $(tail -1 "$work/one.csv")"

# missing, garbled or absent figures fail and leave no table
for bad in no_seconds garbled absent; do
  if "$root/scripts/place_time.sh" "$work/bad.csv" "$cases/$bad.json" 2> "$work/err"; then fail "place_time took $bad"; fi
  [ ! -e "$work/bad.csv" ] || fail "place_time left a table after $bad"
  grep -q "place_time:" "$work/err" || fail "place_time gave no reason for $bad"
done
if "$root/scripts/place_time.sh" "$work/bad.csv" 2> /dev/null; then fail "place_time ran with no reports"; fi

# 30 s by hand: cheap 1e6 counts in 10 s buys 3.0e6, dear 3e6 in 20 s buys 4.5e6; the least wins in either order
pilot() { "$root/scripts/place_pilot.sh" "$cases/place_stub" "$work/pilot" "$@"; }
for order in "cheap dear" "dear cheap"; do
  set -- $order
  out=$(pilot "x.cdl:$1:2" "x.cdl:$2:2") || fail "pilot failed on $order"
  grep -q "^cheap .* 3000000$" <<< "$out" || fail "pilot count for cheap, order $order: $out"
  grep -q "^dear .* 4500000$" <<< "$out" || fail "pilot count for dear, order $order: $out"
  grep -qx "rlimit for 30 s on one core: 3000000" <<< "$out" || fail "pilot least, order $order: $out"
done

# a run that took no time, a report with no seconds, a malformed pilot or none at all fail
if pilot "x.cdl:instant:2" > /dev/null 2>&1; then fail "pilot priced a run of 0 s"; fi
if pilot "x.cdl:no_seconds:2" > /dev/null 2>&1; then fail "pilot took a report with no seconds"; fi
if pilot "x.cdl:cheap" > /dev/null 2>&1; then fail "pilot took a pilot with no access count"; fi
if pilot > /dev/null 2>&1; then fail "pilot ran with no pilots"; fi

[ $failed -eq 0 ] && echo "place_scripts: passed"
exit $failed
