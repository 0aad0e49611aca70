#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# char_liberty.sh  the bank's Liberty in OpenSTA and Yosys
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
writer=${1:?usage: char_liberty.sh TEST_LIBERTY_WRITER}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0
fail() { echo "FAIL: $1"; failed=1; }

for tool in sta yosys; do
  command -v $tool > /dev/null || { echo "FAIL: $tool is not on PATH"; exit 1; }
done

"$writer" "$root/tests/cases" "$work" > "$work/writer.log" || { cat "$work/writer.log"; fail "test_liberty_writer"; }
lib=$work/gorvel__tt_025C_1v80.lib
[ -s "$lib" ] || { echo "FAIL: no Liberty written"; exit 1; }

# read alone
cat > "$work/read.tcl" <<TCL
read_liberty $lib
report_lib_cell gorvel__mbdfxtp2_1
TCL
sta -no_init -no_splash -exit "$work/read.tcl" > "$work/read.log" 2>&1 || fail "sta exit $?"
! grep -qiE "warning|error" "$work/read.log" || { cat "$work/read.log"; fail "sta complains"; }
[ "$(grep -c "Reg Clk to Q" "$work/read.log")" = 2 ] || { cat "$work/read.log"; fail "sta sees no clock-to-Q arc for each bit"; }

yosys -q -p "read_liberty -lib $lib" > "$work/yosys.log" 2>&1 || fail "yosys exit $?"
! grep -qiE "warning|error" "$work/yosys.log" || { cat "$work/yosys.log"; fail "yosys complains"; }

# Timed at grid points, so OpenSTA does no interpolation: clock slew 0.1 ns and Q1 load
# 0.02 pF give 0.1234 ns; CLK slew 1.5 ns with D1 slew 0.5 ns give a setup of 0.0321 ns
# (0.1711 if the constraint indices were swapped); the low pulse at 1.5 ns is 1.3 ns.
cat > "$work/top.v" <<'V'
module top (clk, d0, d1, q0, q1);
  input clk, d0, d1;
  output q0, q1;
  gorvel__mbdfxtp2_1 bank (.CLK(clk), .D0(d0), .D1(d1), .Q0(q0), .Q1(q1));
endmodule
V
cat > "$work/time.tcl" <<TCL
read_liberty $lib
read_verilog $work/top.v
link_design top
create_clock -name clk -period 10 [get_ports clk]
set_input_delay 0 -clock clk [get_ports {d0 d1}]
set_output_delay 0 -clock clk [get_ports {q0 q1}]
set_clock_transition 0.1 [get_clocks clk]
set_load 0.02 [get_ports q1]
report_checks -rise_to [get_ports q1] -digits 4
set_clock_transition 1.5 [get_clocks clk]
set_input_transition 0.5 [get_ports d1]
report_checks -rise_to [get_pins bank/D1] -digits 4
report_check_types -min_pulse_width -verbose -digits 4
TCL
sta -no_init -no_splash -exit "$work/time.tcl" > "$work/time.log" 2>&1 || fail "sta timing exit $?"
! grep -qiE "warning|error" "$work/time.log" || fail "sta complains while timing"
grep -qE "0\.1234 +0\.1234 \^ bank/Q1" "$work/time.log" || fail "CLK to Q1 rise is not 0.1234"
grep -qE -- "-0\.0321 +[0-9.]+ +library setup time" "$work/time.log" || fail "D1 rise setup is not 0.0321"
grep -qE "1\.3000 +required pulse width \(low\)" "$work/time.log" || fail "low pulse is not 1.3"
[ $failed = 0 ] || cat "$work/time.log"

[ $failed = 0 ] && echo "char_liberty: ok"
exit $failed
