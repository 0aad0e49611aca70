#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  every sweep session in parallel, then the fits
# ----------------------------------------------------------------------------
# usage: run.sh SWEEP_TOOL JOBS SWEEP_DIR SCALES DRIVERS KIT_CELL BANK...
# SCALES and DRIVERS are comma lists. One ngspice session with one thread for each bank,
# corner and driver, in SWEEP_DIR/CORNER/DRIVER/BANK/, over the extracted variants in
# SWEEP_DIR/extracted, and one for the kit's flop as drawn beside each; then
# reports/clock_sweep.csv and the plots.
set -euo pipefail
[ $# -ge 7 ] || { echo "usage: $0 SWEEP_TOOL JOBS SWEEP_DIR SCALES DRIVERS KIT_CELL BANK..." >&2; exit 2; }
tool=$1 jobs=$2 sweep=$3 scales=$4 drivers=$5 kit=$6
shift 6
banks=("$@")
root=$(cd "$(dirname "$0")/../.." && pwd)
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"

# corners of the specification: name, process, VDD, temperature
listed=$("$root/scripts/corners.sh" "$root/signoff/gorvel.limits.toml")
mapfile -t corners <<< "$listed"

# sessions: FOLDER then gorvel_sweep measure's own arguments
jobs_file=$sweep/sessions.txt
: > "$jobs_file"
session() {
  local folder=$1 name=$2 process=$3 vdd=$4 temp=$5 driver=$6
  shift 6
  rm -rf "$folder" && mkdir -p "$folder"
  echo "$tool measure $* --netlists $root/$sweep/extracted --driver $driver --driver-netlist $root/$sweep/extracted/$driver.spice" \
       "--corner $name --process $process --vdd $vdd --temp $temp --work $folder --out $folder/variants.csv --options rshunt=1e12" \
       >> "$jobs_file"
}
tables=() references=()
for corner in "${corners[@]}"; do
  read -r name process vdd temp <<< "$corner"
  for driver in ${drivers//,/ }; do
    references+=("$sweep/$name/$driver/$kit/variants.csv")
    session "$sweep/$name/$driver/$kit" $corner $driver --func kitref/$kit.func --bank $kit --scales 1 --as-drawn 1
    for bank in "${banks[@]}"; do
      tables+=("$sweep/$name/$driver/$bank/variants.csv")
      session "$sweep/$name/$driver/$bank" $corner $driver --func cells/$bank.func --bank $bank --scales $scales
    done
  done
done
start=$(date +%s)
status=0
xargs -P "$jobs" -I{} sh -c '{}' < "$jobs_file" > "$sweep/sessions.log" 2>&1 || status=$?
cat "$sweep/sessions.log"
[ $status -eq 0 ] || { echo "sweep: a session failed (exit $status); no report written" >&2; exit 1; }
echo "sweep: $(( ${#tables[@]} + ${#references[@]} )) sessions in $(( $(date +%s) - start )) s"

# fits, stamped with the commit and date of this run
commit=$(git -C "$root" rev-parse --short HEAD)
git -C "$root" diff --quiet HEAD -- src cells scripts signoff || commit="$commit with local changes"
"$tool" report --out "$root/reports/clock_sweep.csv" --stamp "sessions at commit $commit, run on $(date -u +%Y-%m-%d)" \
  $(printf -- '--in %s ' "${tables[@]}") $(printf -- '--reference %s ' "${references[@]}")

# one plot a bank and corner, both drivers
command -v gnuplot > /dev/null || { echo "sweep: gnuplot is not on this machine; no plots" >&2; exit 1; }
for bank in "${banks[@]}"; do
  for corner in "${corners[@]}"; do
    read -r name process vdd temp <<< "$corner"
    gnuplot -e "report='$root/reports/clock_sweep.csv'; out='$sweep/$bank.$name.png'; bank='$bank'; corner='$name'" \
      "$root/scripts/sweep/plot.gp"
    echo "sweep: $sweep/$bank.$name.png"
  done
done
