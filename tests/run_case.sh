#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_case.sh  runs one gorvel_place case and judges it
# ----------------------------------------------------------------------------
set -u
place=$1
name=$2
root=$(cd "$(dirname "$0")/.." && pwd)
case_file=$root/tests/cases/$name/case
[ -f "$case_file" ] || { echo "no case file $case_file"; exit 1; }

field() { sed -n "s/^$1 *//p" "$case_file"; }
cdl=$(field cdl)
cell=$(field cell)
options=$(field options)
expect=$(field expect)
min_access=$(field min_input_access)
[ -n "$cdl" ] && [ -n "$cell" ] && [ -n "$expect" ] || { echo "case $name is incomplete"; exit 1; }

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$root"

# run
# shellcheck disable=SC2086
"$place" --cdl "$cdl" --cell "$cell" --mag "$work/out.mag" --json "$work/out.json" $options > "$work/log" 2>&1
status=$?
cat "$work/log"

# judge
failed=0
if [ "$expect" = fail ]; then
  [ $status -ne 0 ] || { echo "FAIL: expected a non-zero exit"; failed=1; }
  [ ! -e "$work/out.mag" ] || { echo "FAIL: a failed run left a .mag behind"; failed=1; }
  ls "$work"/*.partial > /dev/null 2>&1 && { echo "FAIL: a failed run left a partial file"; failed=1; }
elif [ "$expect" = pass ]; then
  [ $status -eq 0 ] || { echo "FAIL: expected exit 0, got $status"; failed=1; }
  [ -s "$work/out.mag" ] || { echo "FAIL: no .mag written"; failed=1; }
else
  echo "case $name: expect must be pass or fail"; exit 1
fi
while IFS= read -r text; do
  [ -z "$text" ] && continue
  grep -qF -- "$text" "$work/log" || { echo "FAIL: output does not say '$text'"; failed=1; }
done < <(field says)
if [ -n "$min_access" ]; then
  inputs=$(grep -c '"direction": "input"' "$work/out.json")
  [ "$inputs" -ge 1 ] || { echo "FAIL: no input pin in the report"; failed=1; }
  while read -r line; do
    pin=$(sed 's/.*"name": "\([^"]*\)".*/\1/' <<< "$line")
    count=$(sed -n 's/.*"access_points": \([0-9][0-9]*\).*/\1/p' <<< "$line")
    [ -n "$count" ] || { echo "FAIL: unreadable pin line: $line"; failed=1; continue; }
    [ "$count" -ge "$min_access" ] || { echo "FAIL: $pin has $count access points"; failed=1; }
  done < <(grep '"direction": "input"' "$work/out.json")
fi
[ $failed -eq 0 ] && echo "case $name: passed"
exit $failed
