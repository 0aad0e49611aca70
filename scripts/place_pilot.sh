#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# place_pilot.sh  timed gorvel_place runs that price 30 s in rlimit counts
# ----------------------------------------------------------------------------
# usage: place_pilot.sh PLACE WORK CDL:CELL:ACCESS...
set -euo pipefail
place=$1
work=$2
shift 2
budget_seconds=30
mkdir -p "$work"

printf '%-16s %8s %12s %14s\n' cell seconds rlimit_used counts_per_30s
cheapest=
for pilot in "$@"; do
  IFS=: read -r cdl cell access <<< "$pilot"
  [ -n "$cdl" ] && [ -n "$cell" ] && [ -n "$access" ] || { echo "place_pilot: expected CDL:CELL:ACCESS, got $pilot" >&2; exit 2; }
  # one core, and a limit far above any cell, so that the run shows its real cost
  taskset -c 0 "$place" --cdl "$cdl" --cell "$cell" --mag "$work/$cell.mag" --json "$work/$cell.json" \
    --access "$access" --rlimit 3000000000 > "$work/$cell.log"
  seconds=$(sed -n 's/.*"seconds": \([0-9.]*\).*/\1/p' "$work/$cell.json")
  used=$(sed -n 's/.*"rlimit_used": \([0-9]*\).*/\1/p' "$work/$cell.json")
  [ -n "$seconds" ] && [ -n "$used" ] || { echo "place_pilot: no z3 figures in $work/$cell.json" >&2; exit 1; }
  counts=$(awk -v used="$used" -v seconds="$seconds" -v budget="$budget_seconds" \
    'BEGIN { if (seconds <= 0) exit 1; printf "%d", used / seconds * budget }') \
    || { echo "place_pilot: $cell took no measurable time" >&2; exit 1; }
  printf '%-16s %8s %12s %14s\n' "$cell" "$seconds" "$used" "$counts"
  if [ -z "$cheapest" ] || [ "$counts" -lt "$cheapest" ]; then cheapest=$counts; fi
done
echo "rlimit for ${budget_seconds} s on one core: $cheapest"
