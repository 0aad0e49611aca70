#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# stub_place.sh  stands in for gorvel_place with a stored report
# ----------------------------------------------------------------------------
# --cell names the report in this folder; --mag gets a stand-in layout
here=$(cd "$(dirname "$0")" && pwd)
while [ $# -gt 0 ]; do
  case $1 in
    --cell) cell=$2 ;;
    --mag) mag=$2 ;;
    --json) json=$2 ;;
  esac
  shift 2
done
cp "$here/$cell.json" "$json" && echo "stub layout" > "$mag"
