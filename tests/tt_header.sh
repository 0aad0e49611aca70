#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# tt_header.sh  signoff's tt simulation header for the bench tests
# ----------------------------------------------------------------------------
# usage: tt_header.sh OUT.spice, from the project's root
set -u
out=${1:?usage: tt_header.sh OUT.spice}
[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "FAIL: PDK_ROOT does not hold sky130A"; exit 1; }
options=$(sed -n '/^\[spice\]/,/^\[/s/^options *= *"\(.*\)"$/\1/p' signoff/gorvel.toml)
[ -n "$options" ] || { echo "FAIL: no [spice] options in signoff/gorvel.toml"; exit 1; }

# models, options, temperature and supply
cat > "$out" <<HEADER
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.option seed=1 $options
.temp 25
.param vdd=1.8
HEADER
