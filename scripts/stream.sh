#!/bin/sh
# stream.sh CELL MAG_DIR GDS LEF -- run scripts/stream.tcl in Magic (batch).
# Exit status 0 only when both GDS and LEF were written; otherwise non-zero,
# and neither file is left (see stream.tcl).  Magic's log goes to stdout.
# PDK_ROOT defaults to /opt/pdk; MAGICRC may name another rc file.
set -u
if [ $# -ne 4 ]; then
    echo "usage: $0 CELL MAG_DIR GDS LEF" >&2
    exit 2
fi
here=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
rc=${MAGICRC:-$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc}
GORVEL_CELL=$1 GORVEL_MAG_DIR=$2 GORVEL_GDS=$3 GORVEL_LEF=$4
export GORVEL_CELL GORVEL_MAG_DIR GORVEL_GDS GORVEL_LEF

magic -dnull -noconsole -rcfile "$rc" "$here/stream.tcl" </dev/null
status=$?
if [ $status -eq 0 ] && { [ ! -s "$3" ] || [ ! -s "$4" ]; }; then
    echo "stream.sh: ERROR: Magic exited 0 but $3 or $4 is missing" >&2
    status=1
fi
if [ $status -ne 0 ]; then
    rm -f -- "$3" "$4" "$3".tmp* "$4".tmp*
fi
exit $status
