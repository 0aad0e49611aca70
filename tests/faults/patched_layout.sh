#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# patched_layout.sh  a patched copy of the project and one cell's layout
# ----------------------------------------------------------------------------
# usage: patched_layout.sh PATCH CELL COPY LOGS, from the project's root
set -u
[ $# -eq 4 ] || { echo "usage: patched_layout.sh PATCH CELL COPY LOGS"; exit 2; }
patch_file=$1 cell=$2 copy=$3 logs=$4
root=$(pwd)
z3=build/venv/lib/python3.11/site-packages/z3
jobs=2
stop() { echo "FAIL: $1"; exit 1; }
[ -f "$root/$z3/include/z3++.h" ] || stop "no z3 in $root/build/venv; run make tools first"

# the project's files, tracked and new, with the z3 of its build
mkdir -p "$copy/build" "$logs"
git ls-files -z -co --exclude-standard | tar --null -T - -cf - | tar -xf - -C "$copy" || stop "cannot copy the project's files"
ln -s "$root/build/venv" "$copy/build/venv"
cd "$copy"
patch -p1 < "$patch_file" > "$logs/patch.log" 2>&1 || { cat "$logs/patch.log"; stop "the patch does not apply"; }

# gorvel_place and the benches, then the cell's layout; a patch that touches no source of
# theirs runs the project's own build of them
# (through ccache where the machine has it, with paths hashed relative to the copy, so that
# only the patched files compile)
if grep -q '^+++ b/\(src/\|CMakeLists.txt\)' "$patch_file"; then
  launcher=$(command -v ccache || true)
  export CCACHE_BASEDIR=$copy
  { cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release -DZ3_ROOT="$copy/$z3" ${launcher:+-DCMAKE_CXX_COMPILER_LAUNCHER=$launcher} &&
    cmake --build build/cmake --target gorvel_place gorvel_capture -j $jobs; } > "$logs/build.log" 2>&1 ||
    { tail -n 30 "$logs/build.log"; stop "the tools do not build in the copy"; }
else
  for tool in gorvel_place gorvel_capture; do
    [ -x "$root/build/cmake/$tool" ] || stop "no $tool in $root/build/cmake; run make tools first"
  done
  mkdir -p build/cmake
  ln -s "$root/build/cmake/gorvel_place" "$root/build/cmake/gorvel_capture" build/cmake/
fi
make build/mag/$cell.mag build/gds/$cell.gds > "$logs/layout.log" 2>&1 || { tail -n 30 "$logs/layout.log"; stop "no layout of $cell"; }
