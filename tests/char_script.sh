#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# char_script.sh  scripts/char.sh on a stand-in gorvel_char
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0
fail() { echo "FAIL: $1"; failed=1; }
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"

# A stand-in that prints a session line as gorvel_char does, without the CPU time for the cell
# named in $QUIET, and writes an empty library.
cat > "$work/char" <<'STUB'
#!/usr/bin/env bash
mode=$1
shift
cell= corner= lib=
while [ $# -gt 0 ]; do
  case $1 in
    --func) cell=$(basename "$2" .func) ;;
    --corner) corner=$2 ;;
    --lib) lib=$2 ;;
  esac
  shift 2
done
if [ "$mode" = library ]; then : > "$lib"; exit 0; fi
if [ "$cell" = "${QUIET:-}" ]; then
  echo "gorvel_char: $cell at $corner, 300 simulations in 12 s"
else
  echo "gorvel_char: $cell at $corner, 300 simulations, 280 tests, 4000 ns simulated, 12 s of CPU in 12 s"
fi
STUB
chmod +x "$work/char"

# run NAME [QUIET]: char.sh in its own build folder from the project's root
run() {
  (cd "$root" && QUIET=${2:-} scripts/char.sh "$work/char" 2 "$work/$1" kit.lef sky130_fd_sc_hd__dfxtp_1 gorvel__dfxtp_1 gorvel__mbdfxtp4_1) \
    > "$work/$1.out" 2>&1
}

run every
status=$?
[ $status -eq 0 ] || { cat "$work/every.out"; fail "char.sh failed with every session's line in place"; }
rows=$(grep -c '^[A-Za-z0-9_]*,[A-Za-z0-9_]*,300,280,4000,12,12$' "$work/every/char/times.csv" 2>/dev/null)
[ "$rows" = 5 ] || fail "times.csv holds $rows rows of the five sessions"
head -3 "$work/every/char/times.csv" | tail -1 | grep -qx 'cell,corner,simulations,tests,simulated_ns,cpu_seconds,seconds' ||
  fail "times.csv has not the header cell,corner,simulations,tests,simulated_ns,cpu_seconds,seconds"

run quiet gorvel__mbdfxtp4_1
status=$?
[ $status -ne 0 ] || fail "char.sh passed with a session that reported no CPU time"
grep -q "not every session reported its time in .*sessions.log" "$work/quiet.out" ||
  { cat "$work/quiet.out"; fail "char.sh did not name the log of the session that reported no time"; }

[ $failed -eq 0 ] && echo "char_script: passed"
exit $failed
