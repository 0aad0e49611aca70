#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# char_point.sh  one grid point of gorvel_char on the extracted banks
# ----------------------------------------------------------------------------
# usage: char_point.sh CHAR (alone|step)
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
[ $# -eq 2 ] || { echo "usage: $0 CHAR (alone|step)"; exit 2; }
char=$1 part=$2
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0
fail() { echo "FAIL: $1"; failed=1; }
stop() { echo "FAIL: $1"; exit 1; }
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"
cd "$root"

# point CELL FOLDER ARGS...: the point's lines, or stops
point() {
  local cell=$1 folder=$2
  shift 2
  mkdir -p "$folder"
  "$char" point --func cells/$cell.func --netlist "$work/extracted/$cell.spice" --corner tt_025C_1v80 --process tt --vdd 1.8 \
    --temp 25 --work "$folder" --options "rshunt=1e12" --load 0.002 "$@" > "$folder.out" 2>&1 ||
    { cat "$folder.out"; stop "gorvel_char point $cell $*"; }
  cat "$folder.out"
}

# field OUT WHAT PIN COLUMN: one column of a constraint line (kind,edge,...,pin,together,
# alone_fail,alone_pass,table), or nothing
field() {
  awk -F, -v what="$2" -v pin="$3" -v column="$4" '
    $1 == "constraint " substr(what, 1, index(what, ",") - 1) && $2 == substr(what, index(what, ",") + 1) && $5 == pin {
      print $column }' "$1"
}

# clock_to_q OUT Q EDGE: CLK to Q in ps
clock_to_q() { awk -v q="$2" -v edge="$3" '$1 == "clk_to_q" && $2 == q { for (i = 3; i < NF; i += 2) if ($i == edge) print $(i + 1) }' "$1"; }

case $part in
  # both values of every bit of mbdfxtp4_1, and the table no earlier than the later
  alone)
    cell=gorvel__mbdfxtp4_1
    signoff extract signoff/gorvel.toml $cell --to "$work/extracted" --out "$work/extract" > "$work/extract.log" 2>&1 ||
      { cat "$work/extract.log"; stop "signoff extract $cell"; }
    point $cell "$work/point" --data-slew 0.01 --clock-slew 0.01 --constraint setup:rise --constraint hold:fall --refine-earlier 1
    for what in setup,rise hold,fall; do
      for bit in 0 1 2 3; do
        together=$(field "$work/point.out" $what D$bit 6)
        low=$(field "$work/point.out" $what D$bit 7)
        alone=$(field "$work/point.out" $what D$bit 8)
        table=$(field "$work/point.out" $what D$bit 9)
        [ -n "$together" ] && [ -n "$alone" ] && [ -n "$table" ] || { fail "$what D$bit: no line"; continue; }
        echo "$what D$bit: together $together ps, alone $alone ps, table $table ps"
        awk -v t="$together" -v l="$low" -v a="$alone" -v v="$table" 'BEGIN {
          later = t > a ? t : a
          exit !(v + 0 >= later - 1e-9 && a - l <= 1.0001) }' ||
          fail "$what D$bit: the table's $table ps is earlier than the later of $together and $alone ps, or the per-bit value is not within 1 ps"
      done
    done
    ;;
  # mbdfxtp2_1 with the sessions' step control and with a 10 ps bound and ngspice's own tolerances
  step)
    cell=gorvel__mbdfxtp2_1
    signoff extract signoff/gorvel.toml $cell --to "$work/extracted" --out "$work/extract" > "$work/extract.log" 2>&1 ||
      { cat "$work/extract.log"; stop "signoff extract $cell"; }
    point $cell "$work/new" --data-slew 0.01 --clock-slew 0.5 --constraint setup:rise
    point $cell "$work/old" --data-slew 0.01 --clock-slew 0.5 --constraint setup:rise --max-step 0.01 --step-options ""
    # within WHAT NEW OLD LIMIT: the two figures in ps, no more than LIMIT ps apart
    within() {
      [ -n "$2" ] && [ -n "$3" ] || { fail "$1: no value"; return; }
      echo "$1: $2 ps, at the 10 ps bound $3 ps"
      awk -v a="$2" -v b="$3" -v limit="$4" 'BEGIN { d = a - b; exit !(d <= limit && d >= -limit) }' ||
        fail "$1: $2 ps against $3 ps at the old bound, over $4 ps apart"
    }
    for q in Q0 Q1; do
      for edge in rise fall; do
        within "$q $edge CLK to Q" "$(clock_to_q "$work/new.out" $q $edge)" "$(clock_to_q "$work/old.out" $q $edge)" 0.5
      done
    done
    for bit in 0 1; do
      within "setup rise D$bit" "$(field "$work/new.out" setup,rise D$bit 6)" "$(field "$work/old.out" setup,rise D$bit 6)" 1
    done
    ;;
  *) stop "no part $part" ;;
esac
exit $failed
