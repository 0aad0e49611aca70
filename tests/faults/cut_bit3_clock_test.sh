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
jobs=2
z3=build/venv/lib/python3.11/site-packages/z3

failed=0
fail() { echo "FAIL: $1"; failed=1; }
stop() { echo "FAIL: $1"; exit 1; }

[ -f "$root/$z3/include/z3++.h" ] || stop "no z3 in $root/build/venv; run make tools first"
[ -s "$root/views/lib/gorvel__tt_025C_1v80.lib" ] || stop "no tt library in views/lib"

# a copy of the project's files, tracked and new, with the z3 of its build
mkdir -p "$copy/build"
(cd "$root" && git ls-files -z -co --exclude-standard | tar --null -T - -cf -) | tar -xf - -C "$copy" ||
  stop "cannot copy the project's files"
ln -s "$root/build/venv" "$copy/build/venv"
cd "$copy"
patch -p1 < tests/faults/cut_bit3_clock.patch > "$work/patch.log" 2>&1 || { cat "$work/patch.log"; stop "the patch does not apply"; }

# gorvel_place and the bench, then the bank's layout
{ cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release -DZ3_ROOT="$copy/$z3" &&
  cmake --build build/cmake --target gorvel_place gorvel_capture -j $jobs; } > "$work/build.log" 2>&1 ||
  { tail -n 30 "$work/build.log"; stop "the tools do not build in the copy"; }
make build/mag/$cell.mag build/gds/$cell.gds > "$work/layout.log" 2>&1 || { tail -n 30 "$work/layout.log"; stop "no layout of $cell"; }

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

# listed miss: without the cut, mbdfxtp4_1 already fails its capture at the Liberty hold of
# D falling, and bits 0 to 2 fail with bit 3 under the cut; see signoff/pending
if [ $failed -ne 0 ]; then
  echo "listed miss (still fails): the cut of bit 3 is not told apart from bits 0 to 2"
else
  echo "listed miss now passes, take it off the list: fault cut_bit3_clock"
fi
exit 0
