#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# corners.sh  the specification's corners, one line each
# ----------------------------------------------------------------------------
# usage: corners.sh LIMITS_TOML
# Prints "name process vdd temp" for every [[corner]] of the locked limits file, and fails
# where there is none or one cannot be read.
set -euo pipefail
[ $# -eq 1 ] || { echo "usage: $0 LIMITS_TOML" >&2; exit 2; }
limits=$1
[ -f "$limits" ] || { echo "corners: no $limits" >&2; exit 1; }
mapfile -t corners < <(awk '
  function flush() { if (block) print name, process, vdd, temp; block = 0 }
  /^\[\[corner\]\]/ { flush(); block = 1; name = process = vdd = temp = ""; next }
  /^\[/ { flush(); next }
  block && /^(name|process|vdd|temp) *=/ {
    value = $0; sub(/^[^=]*= */, "", value); gsub(/"/, "", value); sub(/ *#.*$/, "", value)
    key = $1
    if (key == "name") name = value; else if (key == "process") process = value
    else if (key == "vdd") vdd = value; else temp = value
  }
  END { flush() }' "$limits")
[ ${#corners[@]} -ge 1 ] || { echo "corners: no [[corner]] in $limits" >&2; exit 1; }
for corner in "${corners[@]}"; do
  read -r name process vdd temp extra <<< "$corner"
  [[ -n $temp && -z $extra && $vdd =~ ^[0-9.]+$ && $temp =~ ^-?[0-9.]+$ ]] ||
    { echo "corners: cannot read the corner '$corner' in $limits" >&2; exit 1; }
  echo "$corner"
done
