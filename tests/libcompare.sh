#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# libcompare.sh  gorvel_libcompare exits, report lines and refusals
# ----------------------------------------------------------------------------
# usage: libcompare.sh LIBCOMPARE_TOOL
set -u
[ $# -eq 1 ] || { echo "usage: $0 LIBCOMPARE_TOOL"; exit 2; }
tool=$1
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$root"
cases=tests/cases/libcompare
base=$cases/base.lib
failed=0

fail() { echo "FAIL $*"; failed=1; }

# run OLD NEW: the exit status, with stdout and stderr kept in the work folder
run() {
  "$tool" "$@" > "$work/out" 2> "$work/err"
  echo $?
}

has() { grep -qF -- "$2" "$work/$1" || { cat "$work/out" "$work/err"; fail "no '$2' in $1 of the last run"; }; }

# the same library
[ "$(run $base $base)" = 0 ] || fail "base against itself does not pass"
has out "libcompare: all "
[ -s "$work/err" ] && fail "base against itself wrote to stderr"

# each moved copy in both orders: the verdict, and exactly one report line when beyond
for pair in setup_1p1ps:1 setup_0p9ps:0 delay_0p6pct:1 delay_0p4pct:0 capacitance_1p1pct:1 capacitance_0p9pct:0 \
  energy_1p1pct:1 energy_0p9pct:0 leakage_1p1pct:1 leakage_0p9pct:0; do
  copy=$cases/${pair%:*}.lib
  expected=${pair#*:}
  for order in "$base $copy" "$copy $base"; do
    # shellcheck disable=SC2086
    status=$(run $order)
    [ "$status" = "$expected" ] || fail "exit $status, not $expected, for $order"
    lines=$(grep -c "^$cases/" "$work/out")
    [ "$lines" = "$expected" ] || fail "$lines report lines, not $expected, for $order"
  done
done

# the setup line names both files and lines, the entry, both values and the difference
line() { grep -n -m 1 -F -- "$2" "$1" | cut -d: -f1; }
old=$(line $base '"0.0700, 0.1369"')
new=$(line $cases/setup_1p1ps.lib '"0.0711, 0.1369"')
where="cell gorvel__dfxtp_1, pin D, timing CLK setup_rising, rise_constraint at CLK slew 1.5 ns, D slew 0.01 ns"
run $base $cases/setup_1p1ps.lib > /dev/null
has out "$cases/setup_1p1ps.lib:$new ($base:$old)  $where: old 0.07 ns, new 0.0711 ns, +1.100 ps, beyond 1.000 ps"
run $cases/setup_1p1ps.lib $base > /dev/null
has out "$base:$old ($cases/setup_1p1ps.lib:$new)  $where: old 0.0711 ns, new 0.07 ns, -1.100 ps, beyond 1.000 ps"
run $base $cases/setup_0p9ps.lib > /dev/null
has out "  constraints       +0.900 ps, within 1.000 ps, worst of 20 at "

# refusals: exit 2 and the reader's file and line on stderr, in either position
missing=$cases/no_such.lib
garbled=$cases/garbled.lib
table=$cases/garbled_table.lib
after=$(($(line $garbled 'timing_type : "hold_rising"') + 1))
row=$(line $table '0.9871x')
for order in "$base $missing" "$missing $base" "$base $garbled" "$garbled $base" "$base $table" "$table $base"; do
  # shellcheck disable=SC2086
  status=$(run $order)
  [ "$status" = 2 ] || fail "exit $status, not 2, for $order"
  [ -s "$work/out" ] && fail "a report for $order"
  case $order in
    *no_such*) has err "$missing:0: cannot open" ;;
    *garbled_table*) has err "$table:$row: values hold '0.9871x', which is not a number" ;;
    *) has err "$garbled:$after: expected ';'" ;;
  esac
done

# arguments
[ "$(run)" = 2 ] || fail "no usage exit without arguments"
[ "$(run $base)" = 2 ] || fail "no usage exit with one argument"
[ "$(run $base $base $base)" = 2 ] || fail "no usage exit with three arguments"
has err "usage: gorvel_libcompare OLD.lib NEW.lib"

[ $failed -eq 0 ] && echo "libcompare: passed"
exit $failed
