#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# stream.sh  runs stream.tcl in Magic: CELL MAG_DIR GDS LEF
# ----------------------------------------------------------------------------
set -u
[ $# -eq 4 ] || { echo "usage: $0 CELL MAG_DIR GDS LEF" >&2; exit 2; }
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"
export GORVEL_CELL=$1 GORVEL_MAG_DIR=$2 GORVEL_GDS=$3 GORVEL_LEF=$4
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
      "$(dirname "$0")/stream.tcl" < /dev/null
status=$?
if [ $status -eq 0 ] && { [ ! -s "$3" ] || [ ! -s "$4" ]; }; then
  echo "stream.sh: Magic exited 0 without $3 and $4" >&2
  status=1
fi
[ $status -eq 0 ] || rm -f -- "$3" "$4"
exit $status
