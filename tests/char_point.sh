#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# char_point.sh  one grid point of gorvel_char on the extracted banks
# ----------------------------------------------------------------------------
# usage: char_point.sh CHAR (path|order|history|step|badstep)
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
[ $# -eq 2 ] || { echo "usage: $0 CHAR (path|order|history|step|badstep)"; exit 2; }
char=$(realpath -m "$1") part=$2
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0
fail() { echo "FAIL: $1"; failed=1; }
stop() { echo "FAIL: $1"; exit 1; }
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"
[ -x "$char" ] || stop "no gorvel_char at $char"
cd "$root"

# extract CELL: signoff's netlist of the cell, as gorvel_char characterises it
extract() {
  signoff extract signoff/gorvel.toml "$1" --to "$work/extracted" --out "$work/extract" > "$work/extract.log" 2>&1 ||
    { cat "$work/extract.log"; stop "signoff extract $1"; }
}

# run MODE CELL FOLDER ARGS...: gorvel_char's lines at tt, or stops
run() {
  local mode=$1 cell=$2 folder=$3
  shift 3
  mkdir -p "$folder"
  "$char" "$mode" --func cells/$cell.func --netlist "$work/extracted/$cell.spice" --corner tt_025C_1v80 --process tt --vdd 1.8 \
    --temp 25 --work "$folder" --options "rshunt=1e12" --load 0.002 "$@" > "$folder.out" 2>&1 ||
    { cat "$folder.out"; stop "gorvel_char $mode $cell $*"; }
  cat "$folder.out"
}

# table OUT PIN: the table column of PIN's constraint line (kind,edge,data,clock,pin,together_fail,
# together_pass,alone_fail,alone_pass,table,...), or nothing
table() { awk -F, -v pin="$2" '$1 ~ /^constraint / && $5 == pin { print $10 }' "$1"; }

# step OUT INDEX: "reached margin" of a chain step, or nothing
step() {
  sed -n "s/^step $2 [^ ]* at [-0-9]* ps: clk_to_q [-0-9.]* ps, reached \\([01]\\), margin \\([-0-9.na]*\\) ps\$/\\1 \\2/p" "$1"
}

# clock_to_q OUT Q EDGE: CLK to Q in ps
clock_to_q() { awk -v q="$2" -v edge="$3" '$1 == "clk_to_q" && $2 == q { for (i = 3; i < NF; i += 2) if ($i == edge) print $(i + 1) }' "$1"; }

cell=gorvel__mbdfxtp4_1
case $part in
  # DR25: the hold of D falling at the fastest point, the all-bits search started 40 ps below
  # and 40 ps above its value, must give every bit exactly the same table value
  path)
    extract $cell
    run point $cell "$work/below" --data-slew 0.01 --clock-slew 0.01 --constraint hold:fall --guess 240
    run point $cell "$work/above" --data-slew 0.01 --clock-slew 0.01 --constraint hold:fall --guess 320
    for bit in 0 1 2 3; do
      below=$(table "$work/below.out" D$bit) above=$(table "$work/above.out" D$bit)
      [ -n "$below" ] && [ -n "$above" ] || { fail "D$bit: no constraint line"; continue; }
      echo "hold fall D$bit: $below ps from below, $above ps from above"
      [ "$below" = "$above" ] || fail "D$bit: $below ps from below and $above ps from above"
    done
    ;;
  # DR25: a whole session of the reference flop at tt with every table walked from its first
  # point and from its last must write exactly the same library
  order)
    cell=gorvel__dfxtp_1
    extract $cell
    for walk in first last; do
      mkdir -p "$work/$walk"
      reverse=0
      [ $walk = last ] && reverse=1
      "$char" session --func cells/$cell.func --netlist "$work/extracted/$cell.spice" --lef views/lef/$cell.lef --corner tt_025C_1v80 \
        --process tt --vdd 1.8 --temp 25 --work "$work/$walk" --json "$work/$walk.json" --options "rshunt=1e12" \
        --reverse-grid $reverse > "$work/$walk.out" 2>&1 || { cat "$work/$walk.out"; stop "gorvel_char session from the $walk point"; }
      cat "$work/$walk.out"
      "$char" library --lib "$work/$walk.lib" --json "$work/$walk.json" > /dev/null || stop "gorvel_char library from the $walk point"
    done
    # the libraries name their own JSON source, and nothing else may differ
    if ! diff <(grep -v '\.json' "$work/first.lib") <(grep -v '\.json' "$work/last.lib") > "$work/walks.diff"; then
      head -n 20 "$work/walks.diff"
      fail "the library differs between the two walks of the grid"
    fi
    [ "$(grep -c 'rise_constraint\|fall_constraint' "$work/first.lib")" -gt 0 ] || fail "the library holds no constraint"
    ;;
  # Bit 1 alone at its own hold of D falling, and 1 ps short of it, right after a trial of bit 0
  # that stored and right after one that failed: the same outcome after either. The bit's value
  # comes from a point run at the fastest point.
  history)
    extract $cell
    run point $cell "$work/point" --data-slew 0.01 --clock-slew 0.01 --constraint hold:fall
    value=$(table "$work/point.out" D1)
    [[ $value =~ ^-?[0-9]+$ ]] || stop "no hold of D1 in the point run"
    for before in 320:stored 200:failed; do
      run chain $cell "$work/${before#*:}_at" --data-slew 0.01 --clock-slew 0.01 --constraint hold:fall \
        --step 0:$before --step 1:$value:stored
      run chain $cell "$work/${before#*:}_short" --data-slew 0.01 --clock-slew 0.01 --constraint hold:fall \
        --step 0:$before --step 1:$((value - 1)):failed
    done
    for name in stored_at stored_short; do
      [ "$(step "$work/$name.out" 0 | cut -d' ' -f1)" = 1 ] || stop "bit 0 did not store at 320 ps, so the first history is not one"
    done
    for name in failed_at failed_short; do
      [ "$(step "$work/$name.out" 0 | cut -d' ' -f1)" = 0 ] || stop "bit 0 stored at 200 ps, so the second history is not one"
    done
    # passes OUT: 1 where step 1 passes
    passes() { step "$1" 1 | awk '{ print ($2 == $2 + 0 && $2 + 0 >= 0) ? 1 : 0 }'; }
    for where in at short; do
      after_store=$(passes "$work/stored_$where.out") after_fail=$(passes "$work/failed_$where.out")
      [ -n "$after_store" ] && [ -n "$after_fail" ] || { fail "D1 $where its hold: no line"; continue; }
      echo "D1 $where its hold of $value ps: passes $after_store after a stored trial, $after_fail after a failed one"
      [ "$after_store" = "$after_fail" ] || fail "D1 $where its hold passes $after_store after a stored trial and $after_fail after a failed one"
    done
    [ "$(passes "$work/failed_at.out")" = 1 ] || fail "D1 does not pass at its own hold of $value ps"
    [ "$(passes "$work/failed_short.out")" = 0 ] || fail "D1 passes 1 ps short of its own hold of $value ps"
    ;;
  # mbdfxtp2_1 with the sessions' step control and with a 10 ps bound and ngspice's own tolerances
  step)
    cell=gorvel__mbdfxtp2_1
    extract $cell
    run point $cell "$work/new" --data-slew 0.01 --clock-slew 0.5 --constraint setup:rise
    run point $cell "$work/old" --data-slew 0.01 --clock-slew 0.5 --constraint setup:rise --max-step 0.01 --step-options "" \
      --trial-step-options ""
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
      within "setup rise D$bit" "$(table "$work/new.out" D$bit)" "$(table "$work/old.out" D$bit)" 1
    done
    ;;
  # a step control that ngspice refuses fails the point, naming the session's log and its line
  badstep)
    cell=gorvel__dfxtp_1
    extract $cell
    mkdir -p "$work/bad"
    if "$char" point --func cells/$cell.func --netlist "$work/extracted/$cell.spice" --corner tt_025C_1v80 --process tt --vdd 1.8 \
      --temp 25 --work "$work/bad" --options "rshunt=1e12" --load 0.002 --data-slew 0.01 --clock-slew 0.01 \
      --constraint setup:rise --trial-step-options "chgtol=fine" > "$work/bad.out" 2>&1; then
      cat "$work/bad.out"
      fail "gorvel_char point ran with chgtol=fine"
    fi
    cat "$work/bad.out"
    line=$(sed -n 's/.*session\.log:\([0-9][0-9]*\)).*/\1/p' "$work/bad.out" | head -n 1)
    [ -n "$line" ] || fail "the refusal names no line of session.log"
    [ -n "$line" ] && { sed -n "${line}p" "$work/bad/session.log" | grep -q '^Error' || fail "line $line of session.log is not ngspice's error"; }
    grep -q 'chgtol' "$work/bad.out" || fail "the refusal does not name chgtol"
    ;;
  *) stop "no part $part" ;;
esac
exit $failed
