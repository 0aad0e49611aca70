#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# pulse_transient.sh  narrow CLK high pulses of the reference flop, Q loaded
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/pulse_transient
lib=$root/views/lib/gorvel__tt_025C_1v80.lib
usage="usage: $0 [--lib FILE] [--probe]"
probe=0
while [ $# -gt 0 ]; do
  case $1 in
    --lib) [ $# -ge 2 ] || { echo "$usage"; exit 2; }; lib=$(realpath -m "$2"); shift 2 ;;
    --probe) probe=1; shift ;;
    *) echo "$usage"; exit 2 ;;
  esac
done
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cell=gorvel__dfxtp_1
vdd=1.8
failed=0
fail() { echo "FAIL: $1"; failed=1; }
stop() { echo "FAIL: $1"; exit 1; }

# ----------------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------------

# read_liberty LIB CELL: prints CLK's min_pulse_width high at a 0.01 ns CLK slew and Q's
# max_capacitance, or the reason it cannot
read_liberty() {
  [ -s "$1" ] || { echo "no Liberty at $1"; return 1; }
  awk -v cell="$2" -v clock="/cell:$2/pin:CLK/timing" '
    function bad(text) { print FILENAME ": " text; failed = 1; exit 1 }
    function numeric(text) { return text ~ /^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/ }
    function items(text, list) { sub(/^[^"]*"/, "", text); sub(/".*$/, "", text); gsub(/ /, "", text); return split(text, list, ",") }

    # groups under the library, with the names of cells and pins only
    function path(   d, text) {
      for (d = 2; d <= depth; ++d) text = text "/" kind[d] (kind[d] == "cell" || kind[d] == "pin" ? ":" name[d] : "")
      return text
    }

    # a continued attribute is read as one line
    {
      line = $0
      while (line ~ /\\[ \t]*$/) {
        sub(/\\[ \t]*$/, "", line)
        if ((getline more) <= 0) bad("ends inside a continued line")
        line = line more
      }
    }

    line ~ /^[ \t]*[A-Za-z_0-9]+[ \t]*\([^)]*\)[ \t]*\{/ {
      ++depth
      kind[depth] = line; sub(/^[ \t]*/, "", kind[depth]); sub(/[ \t]*\(.*$/, "", kind[depth])
      name[depth] = line; sub(/^[^(]*\(/, "", name[depth]); sub(/\).*$/, "", name[depth]); gsub(/[" ]/, "", name[depth])
      if (path() == "/cell:" cell) ++cells
      if (path() == clock) { timing = ""; index_text = ""; value_text = ""; rises = 0 }
      next
    }

    line ~ /^[ \t]*\}/ {
      if (depth == 0) bad("closes a group that was never opened at line " NR)
      if (path() == clock && timing == "min_pulse_width") {
        ++pulses
        if (rises != 1) bad(cell ": CLK min_pulse_width has " rises + 0 " rise_constraint groups")
        pulse_index = index_text
        pulse_values = value_text
      }
      --depth
      next
    }

    path() == clock && line ~ /^[ \t]*timing_type[ \t]*:/ {
      timing = line; sub(/^[^:]*:[ \t]*/, "", timing); gsub(/[";[ \t]/, "", timing)
    }
    path() == clock "/rise_constraint" && line ~ /^[ \t]*index_1[ \t]*\(/ { index_text = line }
    path() == clock "/rise_constraint" && line ~ /^[ \t]*values[ \t]*\(/ { value_text = line; ++rises }
    path() == "/cell:" cell "/pin:Q" && line ~ /^[ \t]*max_capacitance[ \t]*:/ {
      if (loads++) bad(cell ": Q has a second max_capacitance")
      load = line; sub(/^[^:]*:[ \t]*/, "", load); sub(/[ \t]*;[ \t]*$/, "", load)
    }

    END {
      if (failed) exit 1
      if (depth != 0) bad("ends inside a group")
      if (cells != 1) bad("holds " cells + 0 " cells named " cell)
      if (pulses != 1) bad(cell ": CLK has " pulses + 0 " min_pulse_width timing groups")
      n = items(pulse_index, slews)
      if (items(pulse_values, widths) != n || n == 0) bad(cell ": CLK min_pulse_width high has " n " index points and another count of values")
      found = 0
      for (i = 1; i <= n; ++i) {
        if (!numeric(slews[i])) bad(cell ": CLK min_pulse_width index point \"" slews[i] "\" is not a number")
        if (slews[i] + 0 == 0.01) { ++found; width = widths[i] }
      }
      if (found != 1) bad(cell ": CLK min_pulse_width high has no single index point at 0.01 ns")
      if (!numeric(width) || !(width + 0 > 0)) bad(cell ": CLK min_pulse_width high at 0.01 ns is \"" width "\"")
      if (!loads) bad(cell ": Q has no max_capacitance")
      if (!numeric(load) || !(load + 0 > 0)) bad(cell ": Q max_capacitance is \"" load "\"")
      print width, load
    }' "$1"
}

# ----------------------------------------------------------------------------
# transient
# ----------------------------------------------------------------------------

# simulate FOLDER NETLIST WIDTH LOAD: prints "stores 1" or "keeps 0" for one CLK high pulse
# of WIDTH ns with Q loaded by LOAD pF, or the reason the run cannot be judged
simulate() {
  local folder=$1 netlist=$2 width=$3 load=$4
  mkdir -p "$folder"
  cp "$cases/stimulus.spice" "$cases/transient.spice" "$folder/"
  cat > "$folder/setup.spice" <<EOF
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.option $options
.temp 25
.include "$netlist"
xcell CLK D VGND VNB VPB VPWR Q $cell
.param slew = 0.01 width = $width load = $load
EOF
  (cd "$folder" && ngspice -b transient.spice > transient.log 2>&1) || { echo "ngspice ended with exit code $?"; return 1; }

  awk -v vdd=$vdd -v width="$width" '
    function bad(text) { print text; failed = 1; exit 1 }
    function numeric(text) { return text ~ /^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/ }
    {
      line = tolower($0)
      sub(/^[ \t]+/, "", line)
      if (line ~ /^error/ || line ~ /error:|fatal|timestep too small|singular matrix|failed!|no such vector|cannot open|can.t open|unknown subckt/)
        bad("ngspice: line " NR " \"" $0 "\"")
    }
    $1 == "@@end" { ended = 1; next }
    $1 == "@@value" {
      if (NF != 3 || !numeric($3)) bad("cannot read line " NR " \"" $0 "\"")
      if ($2 in value) bad($2 " a second time at line " NR)
      value[$2] = $3
    }
    END {
      if (failed) exit 1
      if (!ended) bad("no @@end line")
      if (!("q_before" in value) || !("q_after" in value) || !("width_drawn" in value)) bad("a value is missing")
      if (!(value["q_before"] < 0.1 * vdd)) bad("Q is " value["q_before"] " V before the pulse, not a stored 0")
      if ((value["width_drawn"] - width * 1e-9) ^ 2 > 1e-24) bad("the pulse was drawn " value["width_drawn"] " s wide, not " width " ns")
      if (value["q_after"] > 0.9 * vdd) print "stores 1"
      else if (value["q_after"] < 0.1 * vdd) print "keeps 0"
      else bad("Q is " value["q_after"] " V 13 ns after the pulse")
    }' "$folder/transient.log"
}

# ----------------------------------------------------------------------------
# ctest pulse_transient: reader and output cases, then two transients
# ----------------------------------------------------------------------------

transient_test() {
  # the entries of the right cell, pin and group, in either order of rise and fall
  local got name wanted status text edit says variant i
  got=$(read_liberty "$cases/reader.lib" $cell) || got="refused: $got"
  [ "$got" = "0.2345 0.16" ] || fail "the reader case read '$got'"
  sed 's/rise_constraint/was_rise/g; s/fall_constraint/rise_constraint/g; s/was_rise/fall_constraint/g' "$cases/reader.lib" \
    > "$work/swapped.lib"
  got=$(read_liberty "$work/swapped.lib" $cell) || got="refused: $got"
  [ "$got" = "0.3456 0.16" ] || fail "with rise and fall exchanged the reader read '$got'"

  # garbled or missing entries, each refused for its own reason
  local -A garbled=(
    [missing]="|no Liberty at"
    [no_cell]="s/gorvel__dfxtp_1/gorvel__dfxtp_2/|holds 0 cells"
    [letter_in_width]="s/0.2345,/0.23x45,/|is \"0.23x45\""
    [short_values]="s/\"0.2345, 0.9, 2.6\"/\"0.2345, 0.9\"/|another count of values"
    [no_slew_point]="/dfxtp_1/,/fall_constraint/s/\"0.01, /\"0.02, /|no single index point"
    [zero_width]="s/0.2345,/0,/|is \"0\""
    [no_pulse_table]="/dfxtp_1/,\$s/\"min_pulse_width\"/\"minimum_period\"/|0 min_pulse_width"
    [no_max_capacitance]="/max_capacitance : 0.16;/d|no max_capacitance"
    [unit_on_load]="s/max_capacitance : 0.16;/max_capacitance : 0.16pf;/|is \"0.16pf\""
    [cut_short]="/pin (\"D\")/q|ends inside a group"
  )
  for name in "${!garbled[@]}"; do
    IFS='|' read -r edit says <<< "${garbled[$name]}"
    variant=$work/$name.lib
    [ "$name" = missing ] || sed "$edit" "$cases/reader.lib" > "$variant"
    cmp -s "$variant" "$cases/reader.lib" && { fail "the $name case changes nothing"; continue; }
    if got=$(read_liberty "$variant" $cell); then fail "a Liberty with $name was read as '$got'"
    else [[ $got == *"$says"* ]] || fail "a Liberty with $name was refused for another reason: $got"; fi
  done

  # outputs: name, wanted ("stores 1", "keeps 0" or "refused"), exit status, answer for a 0.2 ns pulse
  answer() { echo "@@value q_before $1\n@@value q_after $2\n@@value width_drawn $3\n@@end\n"; }
  local cases_out=(
    "whole|stores 1|0|$(answer 2e-9 1.8 2e-10)"
    "just over 90%|stores 1|0|$(answer 2e-9 1.6201 2e-10)"
    "just under 90%|refused|0|$(answer 2e-9 1.6199 2e-10)"
    "just under 10%|keeps 0|0|$(answer 2e-9 0.1799 2e-10)"
    "just over 10%|refused|0|$(answer 2e-9 0.1801 2e-10)"
    "no stored 0|refused|0|$(answer 0.1801 1.8 2e-10)"
    "pulse 0.9 ps wide of its width|stores 1|0|$(answer 2e-9 1.8 2.009e-10)"
    "pulse 1.1 ps narrow of its width|refused|0|$(answer 2e-9 1.8 1.989e-10)"
    "garbled value|refused|0|$(answer 2e-9 1.8x 2e-10)"
    "missing value|refused|0|@@value q_before 2e-9\n@@value width_drawn 2e-10\n@@end\n"
    "no end|refused|0|@@value q_before 2e-9\n@@value q_after 1.8\n@@value width_drawn 2e-10\n"
    "failed measure|refused|0|meas tran q_after failed!\n$(answer 2e-9 1.8 2e-10)"
    "failed ngspice|refused|1|$(answer 2e-9 1.8 2e-10)"
  )
  for (( i = 0; i < ${#cases_out[@]}; ++i )); do
    IFS='|' read -r name wanted status text <<< "${cases_out[$i]}"
    got=$(PATH="$work/bin:$PATH" ANSWER=$text STATUS=$status simulate "$work/output$i" /dev/null 0.2 0.16) || got="refused: $got"
    [ "${got%%:*}" = "$wanted" ] || fail "output case '$name': $got"
  done

  # the reference at its Liberty width and 30% under it
  local short netlist at_width under
  short=$(awk -v width="$width" 'BEGIN { printf "%.6g", 0.7 * width }')
  signoff extract signoff/gorvel.toml $cell --to "$work/extracted" --out "$work/extract" > "$work/extract.log" 2>&1 ||
    { cat "$work/extract.log"; stop "signoff extract $cell"; }
  netlist=$work/extracted/$cell.spice
  [ -s "$netlist" ] || stop "signoff extract wrote no $cell"

  at_width=$(simulate "$work/at_width" "$netlist" "$width" "$load") || stop "CLK high $width ns: $at_width"
  echo "  CLK high $width ns, Q $load pF: $at_width"
  [ "$at_width" = "stores 1" ] || fail "$cell does not store 1 on a CLK high pulse at its Liberty min_pulse_width"

  under=$(simulate "$work/under" "$netlist" "$short" "$load") || stop "CLK high $short ns: $under"
  echo "  CLK high $short ns (30% under), Q $load pF: $under"
  [ "$under" = "keeps 0" ] ||
    fail "$cell stores 1 on a CLK high pulse 30% under its Liberty min_pulse_width, so that width is far from its least"
}

# ----------------------------------------------------------------------------
# ctest pulse_probe: the probe's cases, then its tables of both flops
# ----------------------------------------------------------------------------

probe_test() {
  local grid name says status text out i each kit=sky130_fd_sc_hd__dfxtp_1
  grid="@@entry 0.0005 0.2 2e-9 1.8 2e-10\n@@entry 0.0005 0.3 2e-9 1.8 3e-10\n@@entry 0.16 0.2 2e-9 2e-9 2e-10\n"
  local cases_probe=(
    "whole||0|${grid}@@entry 0.16 0.3 2e-9 1.8 3e-10\n@@end\n"
    "missing entry|do not fill a grid|0|${grid}@@end\n"
    "garbled entry|cannot read line 4|0|${grid}@@entry 0.16 0.3 2e-9 1.8x 3e-10\n@@end\n"
    "no stored 0|not a stored 0|0|${grid}@@entry 0.16 0.3 1.2 1.8 3e-10\n@@end\n"
    "no end|stopped before @@end|0|${grid}@@entry 0.16 0.3 2e-9 1.8 3e-10\n"
    "failed ngspice|ngspice failed|1|${grid}@@entry 0.16 0.3 2e-9 1.8 3e-10\n@@end\n"
  )
  printf '.subckt %s CLK D VGND VNB VPB VPWR Q\n.ends\n' $cell > "$work/ports.spice"
  for (( i = 0; i < ${#cases_probe[@]}; ++i )); do
    IFS='|' read -r name says status text <<< "${cases_probe[$i]}"
    out=$work/probe$i.out
    if PATH="$work/bin:$PATH" ANSWER=$text STATUS=$status scripts/pulse_probe.sh $cell "$work/ports.spice" > "$out" 2>&1; then
      [ -z "$says" ] || fail "probe case '$name' passed"
    else
      [ -n "$says" ] || fail "probe case '$name' was refused: $(cat "$out")"
      grep -qF "$says" "$out" || fail "probe case '$name' was refused for another reason: $(cat "$out")"
    fi
  done
  grep -qxF "| 0.16 | keeps 0 | stores 1 |" "$work/probe0.out" || fail "the probe's whole grid printed $(cat "$work/probe0.out")"

  # both flops as signoff extracts them
  signoff extract signoff/gorvel.toml $cell $kit --to "$work/extracted" --out "$work/extract" > "$work/extract.log" 2>&1 ||
    { cat "$work/extract.log"; stop "signoff extract $cell $kit"; }
  for each in $cell $kit; do
    scripts/pulse_probe.sh $each "$work/extracted/$each.spice" > "$work/$each.table" 2>&1
    status=$?
    cat "$work/$each.table"
    [ $status -eq 0 ] || fail "pulse_probe.sh refused $each"
  done

  # the reference within its max_capacitance, at or over its Liberty width
  awk -v width="$width" -v load="$load" -F' *[|] *' '
    $2 == "Q load (pF)" { for (i = 3; i < NF; ++i) { column[i] = $i; sub(/^CLK high /, "", column[i]); sub(/ ns$/, "", column[i]) } next }
    $2 ~ /^[0-9.]+$/ && $2 + 0 <= load + 0 {
      for (i = 3; i < NF; ++i)
        if (column[i] + 0 >= width + 0 && $i != "stores 1") { print "FAIL: " $i " at " $2 " pF and " column[i] " ns"; bad = 1 }
      ++rows
    }
    END { if (!rows) { print "FAIL: no row within max_capacitance"; bad = 1 } exit bad }' "$work/$cell.table" ||
    fail "$cell does not store 1 at every probe entry at or over its Liberty min_pulse_width"
}

# ----------------------------------------------------------------------------
# run
# ----------------------------------------------------------------------------

[ -d "${PDK_ROOT:-}/sky130A" ] || stop "PDK_ROOT does not hold sky130A"
command -v ngspice > /dev/null || stop "ngspice is not on PATH"
cd "$root"
options=$(sed -n '/^\[spice\]/,/^\[/s/^options *= *"\(.*\)"$/\1/p' signoff/gorvel.toml)
[ -n "$options" ] || stop "no [spice] options in signoff/gorvel.toml"

entries=$(read_liberty "$lib" $cell) || stop "$entries"
read -r width load <<< "$entries"
echo "pulse_transient: $cell from $lib: min_pulse_width high $width ns at a 0.01 ns CLK slew, Q max_capacitance $load pF"

# an ngspice that prints a stored answer, for the cases
mkdir -p "$work/bin"
printf '#!/usr/bin/env bash\nprintf "%%b" "$ANSWER"\nexit "${STATUS:-0}"\n' > "$work/bin/ngspice"
chmod +x "$work/bin/ngspice"

if [ $probe -eq 1 ]; then probe_test; else transient_test; fi
[ $failed -eq 0 ] && echo "pulse_transient: passed"
exit $failed
