#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# place_pilot.sh  timed gorvel_place runs that price 30 s in rlimit counts
# ----------------------------------------------------------------------------
# usage: place_pilot.sh PLACE WORK CDL:CELL:ACCESS...
set -euo pipefail
place=$1
work=$2
shift 2
[ $# -gt 0 ] || { echo "place_pilot: no pilots given" >&2; exit 2; }
budget_seconds=30
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$work"

reports=()
for pilot in "$@"; do
  IFS=: read -r cdl cell access <<< "$pilot"
  [ -n "$cdl" ] && [ -n "$cell" ] && [ -n "$access" ] || { echo "place_pilot: expected CDL:CELL:ACCESS, got $pilot" >&2; exit 2; }
  # one core, and a limit far above any cell, so that the run shows its real cost
  taskset -c 0 "$place" --cdl "$cdl" --cell "$cell" --mag "$work/$cell.mag" --json "$work/$cell.json" \
    --access "$access" --rlimit 3000000000 > "$work/$cell.log"
  reports+=("$work/$cell.json")
done
"$here/place_time.sh" "$work/pilot.csv" "${reports[@]}"

# counts per 30 s for each pilot, and the least of them
awk -F, -v budget="$budget_seconds" '
  /^#/ { next }
  $1 == "cell" { for (i = 1; i <= NF; ++i) column[$i] = i; next }
  {
    seconds = $column["seconds"]; used = $column["rlimit_used"]
    if (seconds <= 0) { print "place_pilot: " $1 " took no measurable time" > "/dev/stderr"; failed = 1; exit 1 }
    counts = int(used / seconds * budget)
    printf "%-16s %8s %12s %14d\n", $1, seconds, used, counts
    if (least == "" || counts < least) least = counts
  }
  BEGIN { printf "%-16s %8s %12s %14s\n", "cell", "seconds", "rlimit_used", "counts_per_30s" }
  END { if (failed) exit 1; print "rlimit for " budget " s on one core: " least }
' "$work/pilot.csv"
