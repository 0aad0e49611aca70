#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# slave_loop_through_q_test.sh  a slave held through Q fails its max-load pulse
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
lib=views/lib/gorvel__tt_025C_1v80.lib
usage="usage: $0 [--lib FILE]"
while [ $# -gt 0 ]; do
  case $1 in
    --lib) [ $# -ge 2 ] || { echo "$usage"; exit 2; }; lib=$(realpath -m "$2"); shift 2 ;;
    *) echo "$usage"; exit 2 ;;
  esac
done
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
copy=$work/copy
cell=gorvel__dfxtp_1

failed=0
fail() { echo "FAIL: $1"; failed=1; }
stop() { echo "FAIL: $1"; exit 1; }

cd "$root"
[ -s "$lib" ] || stop "no tt library at $lib"
lib=$(realpath "$lib")

tests/faults/patched_layout.sh "$root/tests/faults/slave_loop_through_q.patch" $cell "$copy" "$work" || exit 1
cd "$copy"
signoff extract signoff/gorvel.toml $cell --to "$work/extracted" --out "$work/extract" > "$work/extract.log" 2>&1 ||
  { cat "$work/extract.log"; stop "signoff extract refused the patched $cell"; }
[ -s "$work/extracted/$cell.spice" ] || stop "signoff extract wrote no $cell"

tests/tt_header.sh "$work/header.spice" || exit 1

# pulse NAME [OPTION...]: bit 0's pulse figure from the copy's gorvel_capture at tt, in $figure
pulse() {
  local folder=$work/$1
  shift
  mkdir -p "$folder"
  build/cmake/gorvel_capture --cell $cell --lib "$lib" --corner tt_025C_1v80 --header "$work/header.spice" \
    --netlist "$work/extracted/$cell.spice" --dir "$folder" --vdd 1.8 --temp 25 "$@" > "$folder/out" 2>&1 ||
    { cat "$folder/out"; stop "gorvel_capture $* refused the run"; }
  cat "$folder/out"
  [ "$(grep -c '^bit0_pulse = ' "$folder/out")" = 1 ] || stop "gorvel_capture $* printed no single bit0_pulse line"
  figure=$(sed -n 's/^bit0_pulse = \([01]\)$/\1/p' "$folder/out")
  [ -n "$figure" ] || stop "gorvel_capture $* printed an unreadable bit0_pulse line"
}

pulse max_load --max-load
[ "$figure" = 0 ] || fail "bit 0 still meets its pulse widths with Q at max_capacitance and the slave held through Q"
pulse light_load --max-load --load 0.0005
[ "$figure" = 1 ] || fail "bit 0 misses its pulse widths at a 0.0005 pF Q load"

[ $failed -eq 0 ] && echo "slave_loop_through_q: passed"
exit $failed
