#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# maxload_bench.sh  gorvel_capture --max-load on extracted cells and bad input
# ----------------------------------------------------------------------------
set -u
capture=${1:?usage: maxload_bench.sh GORVEL_CAPTURE [LIBRARY_FOLDER]}
libraries=${2:-views/lib}
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$root"
failed=0
fail() { echo "FAIL: $1"; failed=1; }

lib=$libraries/gorvel__tt_025C_1v80.lib
[ -s "$lib" ] || { echo "FAIL: no tt library at $lib"; exit 1; }
tests/tt_header.sh "$work/header.spice" || exit 1

# run CELL FOLDER LIBERTY [OPTION...]: gorvel_capture --max-load at tt into FOLDER/out
run() {
  local cell=$1 folder=$2 liberty=$3
  shift 3
  mkdir -p "$folder"
  "$capture" --cell "$cell" --max-load --lib "$liberty" --corner tt_025C_1v80 --header "$work/header.spice" \
    --netlist "$work/extracted/$cell.spice" --dir "$folder" --vdd 1.8 --temp 25 "$@" > "$folder/out" 2>&1
}

# loads CELL PIN: the load index of the pin's first rising_edge table, one point a word
loads() {
  awk -v cell="\"$1\"" -v pin="\"$2\"" '/^  cell \(/ { inside = index($0, cell) > 0 } /^    pin \(/ { at = index($0, pin) > 0 }
    inside && at && /index_2/ { print; exit }' "$lib" | sed 's/.*"\(.*\)".*/\1/; s/,/ /g'
}

# Every bit of each drawn cell stores both levels at its pulse widths and at its setup and
# hold, with Q at max_capacitance and at the lightest table load.
cells=(gorvel__dfxtp_1 gorvel__mbdfxtp2_1 gorvel__mbdfxtp4_1)
if ! signoff extract signoff/gorvel.toml "${cells[@]}" --to "$work/extracted" --out "$work/signoff" > "$work/extract.log" 2>&1; then
  cat "$work/extract.log"
  fail "signoff extract"
fi
for cell in "${cells[@]}"; do
  [ -s "$work/extracted/$cell.spice" ] || { fail "no extracted $cell"; continue; }
  bits=$(sed -n 's/^bits *\([0-9][0-9]*\)$/\1/p' "cells/$cell.func")
  [ -n "$bits" ] || { fail "$cell: no bit count in cells/$cell.func"; continue; }
  read -r -a points <<< "$(loads "$cell" "$(sed -n 's/^output *\([A-Za-z0-9_]*\) .*/\1/p' "cells/$cell.func" | head -n 1)")"
  [ "${#points[@]}" -gt 0 ] || { fail "$cell: no load index in $lib"; continue; }
  for load in max "${points[0]}"; do
    folder=$work/$cell/$load
    options=()
    [ "$load" = max ] || options=(--load "$load")
    if ! run "$cell" "$folder" "$lib" "${options[@]}"; then
      cat "$folder/out"
      fail "$cell: gorvel_capture refused the run at load $load"
      continue
    fi
    out=$folder/out
    cat "$out"
    for figure in pulse capture; do
      [ "$(grep -c "^bit[0-9]*_$figure = " "$out")" = "$bits" ] ||
        fail "$cell: not one $figure figure for each of its $bits bits at load $load"
    done
    ! grep -q '^bit[0-9]* = ' "$out" || fail "$cell: a figure of the capture bench in --max-load mode"
    for ((bit = 0; bit < bits; ++bit)); do
      grep -qx "bit${bit}_pulse = 1" "$out" || fail "$cell: bit $bit does not store both levels at its pulse widths, load $load"
      grep -qx "bit${bit}_capture = 1" "$out" || fail "$cell: bit $bit does not capture at load $load"
    done
  done
done

# refused CELL FOLDER LIBERTY SAYS [OPTION...]: the run must fail with SAYS and no figure
refused() {
  local cell=$1 folder=$2 liberty=$3 says=$4
  shift 4
  if run "$cell" "$folder" "$liberty" "$@"; then
    fail "$folder passed: $(cat "$folder/out")"
    return
  fi
  ! grep -q '^bit[0-9_a-z]* = ' "$folder/out" || fail "$folder printed a figure"
  grep -qF "$says" "$folder/out" || fail "$folder was refused for another reason: $(cat "$folder/out")"
}

# a library that lost the max_capacitance of mbdfxtp2_1's Q1
awk '/^  cell \(/ { inside = index($0, "\"gorvel__mbdfxtp2_1\"") > 0 } /^    pin \(/ { at = index($0, "\"Q1\"") > 0 }
     inside && at && /max_capacitance/ { dropped = 1; next } { print }
     END { exit !dropped }' "$lib" > "$work/no_max.lib" || fail "no max_capacitance of mbdfxtp2_1's Q1 in $lib"
refused gorvel__mbdfxtp2_1 "$work/no_max" "$work/no_max.lib" "gorvel__mbdfxtp2_1 pin Q1: no max_capacitance"

# loads just off the ends of Q0's load index
read -r -a points <<< "$(loads gorvel__mbdfxtp2_1 Q0)"
if [ "${#points[@]}" -lt 2 ]; then
  fail "no load index of mbdfxtp2_1's Q0 in $lib"
else
  under=$(awk -v p="${points[0]}" 'BEGIN { printf "%g", p * 0.999 }')
  past=$(awk -v p="${points[${#points[@]} - 1]}" 'BEGIN { printf "%g", p * 1.001 }')
  refused gorvel__mbdfxtp2_1 "$work/under" "$lib" "gorvel__mbdfxtp2_1 pin Q0: load $under pF lies outside" --load "$under"
  refused gorvel__mbdfxtp2_1 "$work/past" "$lib" "gorvel__mbdfxtp2_1 pin Q0: load $past pF lies outside" --load "$past"
fi

# --load without --max-load, and a load that is no number
mkdir -p "$work/light"
if "$capture" --cell gorvel__mbdfxtp2_1 --lib "$lib" --corner tt_025C_1v80 --header "$work/header.spice" \
  --netlist "$work/extracted/gorvel__mbdfxtp2_1.spice" --dir "$work/light" --vdd 1.8 --temp 25 --load 0.002 \
  > "$work/light/out" 2>&1; then
  fail "--load without --max-load passed"
fi
refused gorvel__mbdfxtp2_1 "$work/garbled" "$lib" "usage: gorvel_capture" --load 0.002pF

# an ngspice that fails gives no figure
mkdir -p "$work/bin"
printf '#!/usr/bin/env bash\necho "Error: simulation interrupted"\nexit 1\n' > "$work/bin/ngspice"
chmod +x "$work/bin/ngspice"
PATH="$work/bin:$PATH" refused gorvel__mbdfxtp2_1 "$work/crashed" "$lib" "ngspice ended with exit code 1"

[ $failed -eq 0 ] && echo "maxload_bench: passed"
exit $failed
