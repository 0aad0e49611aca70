#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# sweep_variant.sh  the sweep's bank variants: widths, fingers, bad input
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
awk_file=$root/scripts/sweep/variant.awk
bank=$root/cells/gorvel__mbdfxtp4_1.cdl
failed=0
fail() { echo "FAIL: $1"; failed=1; }

# widths K NAME: "fingers width" of each clock device group, one line a group
widths() {
  awk -v scale="$1" -v name="$2" -f "$awk_file" "$bank" |
    awk '$1 ~ /^X[NP]_CLK/ { group = $1; sub(/_F[0-9]+$/, "", group); for (i = 1; i <= NF; i++) if ($i ~ /^w=/) w[group] = substr($i, 3); n[group]++ }
         END { for (g in n) print g, n[g], w[g] }' | sort
}

# 1X keeps the drawn pair, 10X is drawn in the fewest fingers within the row limits
[ "$(widths 1 v1 | tr '\n' ';')" = "XN_CLK1 1 0.420;XN_CLK2 1 0.420;XP_CLK1 1 0.420;XP_CLK2 1 0.420;" ] || fail "1X: $(widths 1 v1 | tr '\n' ';')"
[ "$(widths 10 v10 | tr '\n' ';')" = "XN_CLK1 7 0.600;XN_CLK2 7 0.600;XP_CLK1 5 0.840;XP_CLK2 5 0.840;" ] || fail "10X: $(widths 10 v10 | tr '\n' ';')"
# just past a row limit: 0.42 x 2 = 0.84 um takes two nFET fingers, one pFET
[ "$(widths 2 v2 | tr '\n' ';')" = "XN_CLK1 2 0.420;XN_CLK2 2 0.420;XP_CLK1 1 0.840;XP_CLK2 1 0.840;" ] || fail "2X: $(widths 2 v2 | tr '\n' ';')"
awk -v scale=3 -v name=v3 -f "$awk_file" "$bank" | grep -q "^.SUBCKT v3 CLK D0 D1 D2 D3" || fail "3X: the subckt is not renamed"
[ "$(awk -v scale=3 -v name=v3 -f "$awk_file" "$bank" | grep -vc CLK)" = "$(grep -vc CLK "$bank")" ] || fail "3X: lines other than the pair changed"

# bad input must fail
awk -v scale=0 -v name=v0 -f "$awk_file" "$bank" > /dev/null 2>&1 && fail "a scale of 0 passed"
awk -v scale=1.5 -v name=v -f "$awk_file" "$bank" > /dev/null 2>&1 && fail "a scale of 1.5 passed"
awk -v scale=2 -f "$awk_file" "$bank" > /dev/null 2>&1 && fail "no name passed"
printf '.SUBCKT b A\nXN_CLK1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 l=0.15\n.ENDS\n' |
  awk -v scale=2 -v name=v -f "$awk_file" > /dev/null 2>&1 && fail "a pair device without a width passed"
printf '.SUBCKT b A\nXN_Q Q s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ENDS\n' |
  awk -v scale=2 -v name=v -f "$awk_file" > /dev/null 2>&1 && fail "a bank without a clock pair passed"
[ $failed -eq 0 ] && echo "sweep_variant: all cases passed"
exit $failed
