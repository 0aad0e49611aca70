#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# sweep_check.sh  the sweep's figures at the power optimum against a second calculation
# ----------------------------------------------------------------------------
# usage: sweep_check.sh SWEEP_TOOL
# Each bank is drawn at the power optimum of its tt sweep behind clkbuf_1, so the library's
# cell is that variant. Its 100%-activity energy in reports/clock_sweep.csv must lie within
# 0.8 to 1.5 times VDD^2 (Cclk / 2 + Cdata / 4) of its extracted netlist, and its worst-bit
# CLK to Q from the pin within 10% of the tt Liberty table at the pin's slew and 0.005 pF.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
[ $# -eq 1 ] || { echo "usage: $0 SWEEP_TOOL"; exit 2; }
tool=$1
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
report=$root/reports/clock_sweep.csv
lib=$root/views/lib/gorvel__tt_025C_1v80.lib
driver=sky130_fd_sc_hd__clkbuf_1
failed=0
fail() { echo "FAIL: $1"; failed=1; }
stop() { echo "FAIL: $1"; exit 1; }
cd "$root"
[ -f "$report" ] || stop "no $report"

# ratio_within A B LOW HIGH: A within LOW to HIGH times B; share_within A B LIMIT: A within LIMIT of B,
# as a share of B (B a positive figure)
ratio_within() { awk -v a="$1" -v b="$2" -v low="$3" -v high="$4" 'BEGIN { if (!(b + 0 > 0)) exit 1; exit !(a >= low * b && a <= high * b) }'; }
share_within() { awk -v a="$1" -v b="$2" -v limit="$3" 'BEGIN { if (!(b + 0 > 0)) exit 1; d = a - b; exit !(d <= limit * b && -d <= limit * b) }'; }

# the judges themselves, just inside and just past each limit, and on an empty figure
ratio_within 80 100 0.8 1.5 && ratio_within 150 100 0.8 1.5 || stop "ratio_within refuses a ratio at a limit"
ratio_within 79.99 100 0.8 1.5 && stop "ratio_within takes 0.7999"
ratio_within 150.01 100 0.8 1.5 && stop "ratio_within takes 1.5001"
ratio_within 40 "" 0.8 1.5 && stop "ratio_within takes an empty figure"
share_within 110 100 0.1 && share_within 90 100 0.1 || stop "share_within refuses 10% either way"
share_within 110.01 100 0.1 && stop "share_within takes 10.01% over"
share_within 89.99 100 0.1 && stop "share_within takes 10.01% under"
share_within 500 "" 0.1 && stop "share_within takes an empty figure"

# value RECORD BANK FIGURE K COLUMN: one field of a report row (k empty for fit rows)
value() {
  awk -F, -v record="$1" -v bank="$2" -v figure="$4" -v k="$5" -v column="$6" -v driver="$driver" -v corner="$3" '
    $1 == record && $2 == bank && $3 == corner && $4 == driver && $5 == figure && (k == "" || $6 + 0 == k + 0) { print $column; n++ }
    END { if (n != 1) exit 1 }' "$report"
}

for bank in gorvel__mbdfxtp4_1 gorvel__mbdfxtp2_1; do
  k=$(value fit $bank tt_025C_1v80 energy_10_fj "" 12) || { fail "$bank: no power fit row at tt behind $driver"; continue; }
  [ "$k" = 1 ] || fail "$bank: the power optimum's nearest variant is ${k}X, but the drawn bank is 1X"
  bench=$(value variant $bank tt_025C_1v80 energy_100_fj "$k" 7) || { fail "$bank: no energy_100_fj row at ${k}X"; continue; }

  # hand figure from the extracted library cell
  signoff extract signoff/gorvel.toml $bank --to "$work/extracted" --out "$work/extract" > "$work/extract.log" 2>&1 ||
    { cat "$work/extract.log"; fail "signoff extract $bank"; continue; }
  mkdir -p "$work/$bank"
  "$tool" hand --func cells/$bank.func --netlist "$work/extracted/$bank.spice" --corner tt_025C_1v80 --process tt --vdd 1.8 \
    --temp 25 --work "$work/$bank" > "$work/$bank.hand" 2>&1 || { cat "$work/$bank.hand"; fail "$bank: gorvel_sweep hand"; continue; }
  hand=$(awk '$1 == "hand_energy_100_fj" { print $2 }' "$work/$bank.hand")
  [ -n "$hand" ] || { fail "$bank: no hand figure"; continue; }
  echo "$bank: energy at 100% activity $bench fJ against the hand figure $hand fJ ($(grep _ff "$work/$bank.hand" | tr '\n' ' '))"
  ratio_within "$bench" "$hand" 0.8 1.5 ||
    fail "$bank: $bench fJ is not within 0.8 to 1.5 times the hand figure $hand fJ"

  # CLK to Q from the pin against the Liberty at the pin's slew
  slew=$(value variant $bank tt_025C_1v80 clk_pin_slew_ns "$k" 7)
  rise=$(value variant $bank tt_025C_1v80 pin_to_q_rise_ps "$k" 7)
  fall=$(value variant $bank tt_025C_1v80 pin_to_q_fall_ps "$k" 7)
  [ -n "$slew" ] && [ -n "$rise" ] && [ -n "$fall" ] || { fail "$bank: no pin rows at ${k}X"; continue; }
  "$tool" liberty --func cells/$bank.func --lib "$lib" --slew "$slew" --load 0.005 > "$work/$bank.lib" 2>&1 ||
    { cat "$work/$bank.lib"; fail "$bank: gorvel_sweep liberty"; continue; }
  for edge in rise fall; do
    sweep=$([ $edge = rise ] && echo "$rise" || echo "$fall")
    table=$(awk -v key="liberty_clk_to_q_${edge}_ps" '$1 == key { print $2 }' "$work/$bank.lib")
    echo "$bank: CLK to Q $edge from the pin $sweep ps at a $slew ns pin slew, the Liberty $table ps"
    share_within "$sweep" "$table" 0.1 ||
      fail "$bank: CLK to Q $edge $sweep ps is more than 10% from the Liberty's $table ps"
  done
done
exit $failed
