#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# pulse_probe.sh  a flop's narrow CLK pulses over Q loads at tt
# ----------------------------------------------------------------------------
# usage: pulse_probe.sh CELL NETLIST
set -u
[ $# -eq 2 ] || { echo "usage: $0 CELL NETLIST" >&2; exit 2; }
cell=$1 netlist=$2
root=$(cd "$(dirname "$0")/.." && pwd)
decks=$root/tests/cases/pulse_transient
stop() { echo "pulse_probe: $1" >&2; exit 1; }

[ -s "$netlist" ] || stop "no netlist at $netlist"
[ -d "${PDK_ROOT:-}/sky130A" ] || stop "PDK_ROOT does not hold sky130A"
command -v ngspice > /dev/null || stop "ngspice is not on PATH"
options=$(sed -n '/^\[spice\]/,/^\[/s/^options *= *"\(.*\)"$/\1/p' "$root/signoff/gorvel.toml")
[ -n "$options" ] || stop "no [spice] options in signoff/gorvel.toml"

# the cell's ports, which the top level names alike
ports=$(awk -v cell="$cell" 'tolower($1) == ".subckt" && $2 == cell { $1 = $2 = ""; print; exit }' "$netlist")
[ "$(echo $ports | tr ' ' '\n' | sort | tr '\n' ' ')" = "CLK D Q VGND VNB VPB VPWR " ] ||
  stop "$netlist has no subcircuit $cell with the ports CLK D Q VGND VNB VPB VPWR"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp "$decks/stimulus.spice" "$decks/probe.spice" "$work/"
netlist=$(cd "$(dirname "$netlist")" && pwd)/$(basename "$netlist")
cat > "$work/setup.spice" <<EOF
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.option $options
.temp 25
.include "$netlist"
xcell $ports $cell
.param slew = 0.01 width = 0.176 load = 0.0005
EOF

(cd "$work" && ngspice -b probe.spice > probe.log 2>&1) || { tail -n 20 "$work/probe.log" >&2; stop "ngspice failed"; }

# One row a load, one column a width, in the deck's order. An entry is judged only when
# 0 was stored before the pulse and the pulse was drawn within 1 ps of its width.
awk -v cell="$cell" -v vdd=1.8 '
  function bad(text) { print "pulse_probe: " text > "/dev/stderr"; failed = 1; exit 1 }
  function numeric(text) { return text ~ /^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/ }
  function seen(list, count, value,   i) { for (i = 1; i <= count; ++i) if (list[i] == value) return 1; return 0 }
  {
    line = tolower($0)
    sub(/^[ \t]+/, "", line)
    if (line ~ /^error/ || line ~ /error:|fatal|timestep too small|singular matrix|failed!|no such vector|cannot open|can.t open|unknown subckt/)
      bad("ngspice: line " NR " \"" $0 "\"")
  }
  $1 == "@@end" { if (ended) bad("a second @@end at line " NR); ended = 1; next }
  $1 == "@@entry" {
    if (ended) bad("an entry after @@end at line " NR)
    if (NF != 6 || !numeric($2) || !numeric($3) || !numeric($4) || !numeric($5) || !numeric($6)) bad("cannot read line " NR " \"" $0 "\"")
    load = $2; width = $3
    if ((load, width) in outcome) bad("load " load " pF, width " width " ns a second time at line " NR)
    if (!seen(loads, nloads, load)) loads[++nloads] = load
    if (!seen(widths, nwidths, width)) widths[++nwidths] = width
    where = "load " load " pF, width " width " ns"
    if (!($4 < 0.1 * vdd)) bad(where ": Q is " $4 " V before the pulse, not a stored 0")
    if (($6 - width * 1e-9) ^ 2 > 1e-24) bad(where ": the pulse was drawn " $6 " s wide")
    if ($5 > 0.9 * vdd) outcome[load, width] = "stores 1"
    else if ($5 < 0.1 * vdd) outcome[load, width] = "keeps 0"
    else outcome[load, width] = sprintf("Q at %.3f V", $5)
    ++entries
  }
  END {
    if (failed) exit 1
    if (!ended) bad("ngspice stopped before @@end")
    if (entries == 0 || entries != nloads * nwidths) bad(entries + 0 " entries do not fill a grid of loads and widths")
    print "pulse_probe: " cell " at tt, CLK slew 0.01 ns, Q read 13 ns after the pulse rises"
    print ""
    head = "| Q load (pF)"; rule = "|---"
    for (w = 1; w <= nwidths; ++w) { head = head " | " (w == 1 ? "CLK high " : "") widths[w] " ns"; rule = rule "|---" }
    print head " |"
    print rule "|"
    for (l = 1; l <= nloads; ++l) {
      row = "| " loads[l]
      for (w = 1; w <= nwidths; ++w) {
        if (!((loads[l], widths[w]) in outcome)) bad("no entry for load " loads[l] " pF, width " widths[w] " ns")
        row = row " | " outcome[loads[l], widths[w]]
      }
      print row " |"
    }
  }' "$work/probe.log"
