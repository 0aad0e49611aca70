#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# corners_test.sh  corners.sh on the locked limits and on bad cases
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/corners
failed=0
fail() { echo "FAIL: $1"; failed=1; }

[ "$("$root/scripts/corners.sh" "$root/signoff/gorvel.limits.toml" | tr '\n' ';')" = "tt_025C_1v80 tt 1.80 25;ss_100C_1v80 ss 1.80 100;" ] ||
  fail "the specification's corners are not tt_025C_1v80 and ss_100C_1v80"
[ "$("$root/scripts/corners.sh" "$cases/one.toml")" = "tt_025C_1v80 tt 1.80 25" ] || fail "one corner"
for bad in garbled_second none no_temp missing; do
  "$root/scripts/corners.sh" "$cases/$bad.toml" > /dev/null 2>&1 && fail "$bad.toml passed"
done
[ $failed -eq 0 ] && echo "corners_test: all cases passed"
exit $failed
