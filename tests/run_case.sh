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
gate_pitch=$(field gate_pitch)
below_report=$(field rlimit_below_report)
miss=$(field miss)
[ -n "$cdl" ] && [ -n "$cell" ] && [ -n "$expect" ] || { echo "case $name is incomplete"; exit 1; }

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$root"

# an rlimit just under, or at, the count that reports/place_time.csv gives for the cell
if [ -n "$below_report" ]; then
  used=$(awk -F, -v cell="$cell" '$1 == cell { print $6 }' reports/place_time.csv)
  [[ $used =~ ^[0-9]+$ ]] || { echo "case $name: no rlimit count for $cell in reports/place_time.csv"; exit 1; }
  options="$options --rlimit $((used - below_report))"
fi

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
if [ -n "$gate_pitch" ]; then
  read -r first second least <<< "$gate_pitch"
  gate_x() { sed -n "s/.*\"device\": \"$1\",.*\"x_um\": \([^,}]*\)[,}].*/\1/p" "$work/out.json"; }
  x1=$(gate_x "$first")
  x2=$(gate_x "$second")
  number='^[0-9]+\.[0-9]+$'
  if ! [[ $x1 =~ $number && $x2 =~ $number && $least =~ $number ]]; then
    echo "FAIL: no single gate x for $first or $second in the report, or no pitch in the case ('$x1', '$x2', '$least')"; failed=1
  elif ! awk -v a="$x1" -v b="$x2" -v least="$least" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(d >= least - 0.0005) }'; then
    echo "FAIL: $first and $second stand $x1 and $x2 um, closer than $least um"; failed=1
  fi
fi

# a listed miss is printed and does not fail the run
if [ -n "$miss" ]; then
  if [ $failed -ne 0 ]; then
    echo "case $name: listed miss (still fails): $miss"
  else
    echo "case $name: listed miss now passes, take it off the list: $miss"
  fi
  exit 0
fi
[ $failed -eq 0 ] && echo "case $name: passed"
exit $failed
