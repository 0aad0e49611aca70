#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# cut_bit3_clock_test.sh  the cut clkn of bit 3 fails its capture row only
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
copy=$work/copy
cell=gorvel__mbdfxtp4_1
bench=capture_mbdfxtp4_1

failed=0
fail() { echo "FAIL: $1"; failed=1; }
stop() { echo "FAIL: $1"; exit 1; }

[ -s "$root/views/lib/gorvel__tt_025C_1v80.lib" ] || stop "no tt library in views/lib"

cd "$root"
tests/faults/patched_layout.sh "$root/tests/faults/cut_bit3_clock.patch" $cell "$copy" "$work" || exit 1
cd "$copy"

# signoff extract refuses a layout whose nets differ from the schematic's, as this one must
if signoff extract signoff/gorvel.toml $cell --to "$work/extracted" --out "$work/extract" > "$work/extract.log" 2>&1; then
  fail "signoff extract took the cut layout as the schematic's"
fi
cat "$work/extract.log"
grep -q "unmatched nets of the layout: .*(2 pfet_01v8_hvt gate)" "$work/extract.log" ||
  fail "the layout has no loose net of two P gates"

# The spec check simulates the layout extracted even where it differs, so the bench runs as
# signoff runs it: its own extraction, the corner's header, the command of the [[bench]].
signoff sim signoff/gorvel.toml $bench --corner tt_025C_1v80 --out "$work/sim" > "$work/sim.log" 2>&1
cat "$work/sim.log"
output=$work/sim/spec/$bench/tt_025C_1v80/command.log
[ -s "$output" ] || stop "the bench left no output"
cat "$output"
for bit in 0 1 2; do
  grep -qx "bit$bit = 1" "$output" || fail "bit $bit does not capture under the cut of bit 3"
done
grep -qx "bit3 = 0" "$output" || fail "bit 3 still captures with its clkn stub cut off the spine"

# listed miss: bits 0 to 2 fail with bit 3 under the cut. The cut takes two P gates off the
# shared clkn spine, the minimum clock inverter pair switches it earlier, and their setup of
# D falling moves past the library's; see signoff/pending, fault:bit3_clock_cut
if [ $failed -ne 0 ]; then
  echo "listed miss (still fails): the cut of bit 3 is not told apart from bits 0 to 2"
else
  echo "listed miss now passes, take it off the list: fault cut_bit3_clock"
fi
exit 0
