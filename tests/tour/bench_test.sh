#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# bench_test.sh  the tour bench passes the RTL and refuses a planted bug
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0

"$root/tests/tour/bench.sh" rtl > "$work/out" 2>&1 && grep -q "196 vectors compared, 0 mismatches" "$work/out" ||
  { echo "FAIL the RTL bench"; cat "$work/out"; failed=1; }
[ $failed -eq 0 ] && echo "ok   rtl/tour.v passes"

# the planted bug goes into a copy of the RTL, never into rtl/tour.v
mkdir -p "$work/copy/rtl" && cp "$root/rtl/tour.v" "$work/copy/rtl/"
patch -s -d "$work/copy" -p1 < "$root/tests/tour/wrong_neighbour.patch" || { echo "FAIL the patch does not apply"; exit 1; }
if "$root/tests/tour/bench.sh" rtl "$work/copy/rtl/tour.v" > "$work/out" 2>&1; then
  echo "FAIL the bench passed the wrong neighbour"; cat "$work/out"; failed=1
elif ! grep -q "mismatches" "$work/out"; then
  echo "FAIL the bench failed before comparing"; cat "$work/out"; failed=1
else
  echo "ok   the wrong neighbour is refused: $(grep 'vectors compared' "$work/out")"
fi

# no RTL at all is a failure, never a pass
if "$root/tests/tour/bench.sh" rtl "$work/none.v" > "$work/out" 2>&1; then
  echo "FAIL the bench passed without RTL"; failed=1
else
  echo "ok   a missing RTL fails"
fi
exit $failed
