#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# judge.sh  run_case.sh's gate-pitch judge on stored reports
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
stub=$root/tests/cases/judge/stub_place.sh
failed=0

# at the limit, in either order, the judge passes; 5 nm under it, or with a gate missing or garbled, it fails
for name in pitch_at pitch_swapped; do
  bash "$root/tests/run_case.sh" "$stub" "judge/$name" > /dev/null || { echo "FAIL: judge refused $name"; failed=1; }
done
for name in pitch_under pitch_missing pitch_garbled; do
  if bash "$root/tests/run_case.sh" "$stub" "judge/$name" > /dev/null; then echo "FAIL: judge took $name"; failed=1; fi
done
[ $failed -eq 0 ] && echo "judge: passed"
exit $failed
