# ----------------------------------------------------------------------------
# variant.awk  a bank's CDL with its shared clock pair scaled
# ----------------------------------------------------------------------------
# awk -v scale=K -v name=CELL -f variant.awk BANK.cdl
# Each device of the pair (XN_CLK*, XP_CLK*) takes K times its width, drawn as the fewest
# equal fingers within the row's limit (0.65 um nFET, 1.00 um pFET), each on the 5 nm grid.

BEGIN {
  if (scale !~ /^[0-9]+$/ || scale < 1 || name == "") { print "variant.awk: scale and name must be given" > "/dev/stderr"; exit 2 }
  limit["N"] = 0.65
  limit["P"] = 1.00
}

toupper($1) ~ /^\.SUBCKT$/ { bank = $2; $2 = name; print; next }
toupper($1) ~ /^\.ENDS/    { print ".ENDS " name; next }

$1 ~ /^X[NP]_CLK[0-9]+$/ {
  kind = substr($1, 2, 1)
  width = ""
  for (i = 2; i <= NF; i++) if ($i ~ /^w=/) { width = substr($i, 3); field = i }
  if (width == "") { print "variant.awk: no width on " $1 > "/dev/stderr"; exit 1 }
  total = width * scale
  fingers = int(total / limit[kind] - 1e-9) + 1
  each = int(total / fingers / 0.005 + 1e-6) * 0.005
  device = $1
  for (f = 0; f < fingers; f++) {
    $1 = fingers > 1 ? device "_F" f : device
    $field = sprintf("w=%.3f", each)
    print
  }
  found++
  next
}

{ print }

END {
  if (found == 0 && bank != "") { print "variant.awk: " bank " has no XN_CLK or XP_CLK device" > "/dev/stderr"; exit 1 }
}
