#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# drop_restoring_edge_test.sh  a chain that leaves tested bits unrestored fails history
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
copy=$work/copy
z3=build/venv/lib/python3.11/site-packages/z3
stop() { echo "FAIL: $1"; exit 1; }
cd "$root"
[ -f "$root/$z3/include/z3++.h" ] || stop "no z3 in $root/build/venv; run make tools first"

# the project's files, tracked and new, patched, and gorvel_char built in the copy (through
# ccache where the machine has it, so that only the patched file compiles)
mkdir -p "$copy/build"
git ls-files -z -co --exclude-standard | tar --null -T - -cf - | tar -xf - -C "$copy" || stop "cannot copy the project's files"
ln -s "$root/build/venv" "$copy/build/venv"
cd "$copy"
patch -p1 < "$root/tests/faults/drop_restoring_edge.patch" > "$work/patch.log" 2>&1 ||
  { cat "$work/patch.log"; stop "the patch does not apply"; }
launcher=$(command -v ccache || true)
export CCACHE_BASEDIR=$copy
{ cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release -DZ3_ROOT="$copy/$z3" ${launcher:+-DCMAKE_CXX_COMPILER_LAUNCHER=$launcher} &&
  cmake --build build/cmake --target gorvel_char -j 2; } > "$work/build.log" 2>&1 ||
  { tail -n 30 "$work/build.log"; stop "gorvel_char does not build in the copy"; }

# the project's own history test, run with the copy's gorvel_char, must fail on bit 1's outcome
# and on nothing before it
cd "$root"
tests/char_point.sh "$copy/build/cmake/gorvel_char" history > "$work/history.log" 2>&1
status=$?
cat "$work/history.log"
[ $status -ne 0 ] || stop "the history test passes with the restoring edge dropped"
grep -q '^FAIL: D1 \(at\|short\) its hold passes' "$work/history.log" ||
  stop "the history test failed, but not on D1's outcome after the two histories"
echo "drop_restoring_edge: caught"
