#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# capture_bench.sh  gorvel_capture on extracted banks and on broken ngspice runs
# ----------------------------------------------------------------------------
set -u
capture=${1:?usage: capture_bench.sh GORVEL_CAPTURE}
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$root"
failed=0
fail() { echo "FAIL: $1"; failed=1; }

lib=views/lib/gorvel__tt_025C_1v80.lib
[ -s "$lib" ] || { echo "FAIL: no tt library at $lib"; exit 1; }
tests/tt_header.sh "$work/header.spice" || exit 1

# run CELL FOLDER NETLIST: gorvel_capture at tt into FOLDER/out
run() {
  mkdir -p "$2"
  "$capture" --cell "$1" --corner tt_025C_1v80 --header "$work/header.spice" --netlist "$3" --dir "$2" \
    --vdd 1.8 --temp 25 > "$2/out" 2>&1
}

# every bit of each extracted bank captures
cells=(gorvel__mbdfxtp2_1 gorvel__mbdfxtp4_1)
if ! signoff extract signoff/gorvel.toml "${cells[@]}" --to "$work/extracted" --out "$work/signoff" > "$work/extract.log" 2>&1; then
  cat "$work/extract.log"
  fail "signoff extract"
fi
for cell in "${cells[@]}"; do
  netlist=$work/extracted/$cell.spice
  [ -s "$netlist" ] || { fail "no extracted $cell"; continue; }
  bits=$(sed -n 's/^bits *\([0-9][0-9]*\)$/\1/p' "cells/$cell.func")
  if ! run "$cell" "$work/$cell" "$netlist"; then
    cat "$work/$cell/out"
    fail "$cell: gorvel_capture refused the run"
    continue
  fi
  cat "$work/$cell/out"
  [ "$(grep -c '^bit[0-9]* = ' "$work/$cell/out")" = "$bits" ] || fail "$cell: not one figure for each of its $bits bits"
  for ((bit = 0; bit < bits; ++bit)); do
    grep -qx "bit$bit = 1" "$work/$cell/out" || fail "$cell: bit $bit does not capture"
  done
done

# A whole output passes; one that ends well but is garbled, stops short or holds nothing,
# or an ngspice that fails, gives no figure.
mkdir -p "$work/bin"
cat > "$work/bin/ngspice" <<'EOF'
#!/usr/bin/env bash
values() {
  sed -n 's/^echo @@value \([a-z0-9_]*\) .*/\1/p' capture.sp |
    awk '{ one = $1 ~ /_one_/; before = $1 ~ /_before$/; print "@@value " $1 " " ((one != before) ? 1.8 : 0) }'
}
case $(cat ../mode) in
  whole) values; echo "@@end" ;;
  garbled) values | sed '3s/ \([0-9.]*\)$/ \1o/'; echo "@@end" ;;
  short) values | head -n 5 ;;
  empty) ;;
  failed) echo "Error: simulation interrupted"; exit 1 ;;
esac
EOF
chmod +x "$work/bin/ngspice"
netlist=$work/extracted/gorvel__mbdfxtp2_1.spice
declare -A says=([whole]="" [garbled]="cannot read line 3" [short]="no @@end line" [empty]="no @@end line"
  [failed]="ngspice ended with exit code 1")
for mode in whole garbled short empty failed; do
  mkdir -p "$work/$mode/run"
  echo "$mode" > "$work/$mode/mode"
  PATH="$work/bin:$PATH" run gorvel__mbdfxtp2_1 "$work/$mode/run" "$netlist"
  status=$?
  out=$work/$mode/run/out
  if [ "$mode" = whole ]; then
    [ $status -eq 0 ] && grep -qx "bit0 = 1" "$out" && grep -qx "bit1 = 1" "$out" ||
      fail "a whole output did not pass: $(cat "$out")"
    continue
  fi
  [ $status -ne 0 ] || fail "a $mode ngspice run passed"
  ! grep -q '^bit[0-9]* = ' "$out" || fail "a $mode ngspice run printed a figure"
  grep -qF "${says[$mode]}" "$out" || fail "a $mode ngspice run was refused for another reason: $(cat "$out")"
done

# a corner that has no library
mkdir -p "$work/nolib"
if "$capture" --cell gorvel__mbdfxtp2_1 --corner ff_n40C_1v95 --header "$work/header.spice" --netlist "$netlist" \
  --dir "$work/nolib" --vdd 1.95 --temp -40 > "$work/nolib/out" 2>&1; then
  fail "a corner with no library passed"
fi

[ $failed -eq 0 ] && echo "capture_bench: passed"
exit $failed
