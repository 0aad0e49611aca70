# ----------------------------------------------------------------------------
# test_access.tcl  access counter: LEF copies, logs, tables, recount
# ----------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts access access.tcl]

set failures 0
set checks 0

proc expect {condition what} {
    incr ::checks
    if {![uplevel 1 [list expr $condition]]} {
        incr ::failures
        puts "FAIL $what"
    }
}

proc refused {script pattern what} {
    incr ::checks
    if {![catch {uplevel 1 $script} message]} {
        incr ::failures
        puts "FAIL $what: accepted"
    } elseif {![string match $pattern $message]} {
        incr ::failures
        puts "FAIL $what: says '$message', not '$pattern'"
    }
}

proc row {cell pin direction context orientation via planar} {
    return [dict create cell $cell pin $pin direction $direction context $context orientation $orientation \
                via $via planar $planar predicted "" note ""]
}

# ============================================================================
# log reader
# ============================================================================

set counts [access::slurp [file join $root tests fixtures access pin_access_counts.log]]
set result [access::read_log $counts]
expect {[dict get $result via] == 6 && [dict get $result planar] == 2} "fixture counts: $result"
expect {[access::points $result] == 6} "points of 6 via and 2 planar"

set none [access::slurp [file join $root tests fixtures access pin_access_no_point.log]]
set result [access::read_log $none]
expect {[dict get $result via] == 0 && [dict get $result planar] == 0} "no-point log is a zero: $result"
expect {[dict get $result term] eq "dut/C"} "no-point log names its pin"

# garbled
refused {access::read_log [string map {"#stdCellValidViaAp     = 6" "#stdCellValidViaAp     = 6x"} $counts]} \
    "*unparsed count*" "garbled count"
refused {access::read_log [string map {"#stdCellValidViaAp     = 6" ""} $counts]} \
    "*no #stdCellValidViaAp*" "missing via count"
refused {access::read_log [string map {"#stdCellValidPlanarAp  = 2" "#stdCellValidPlanarAp  = 2\n#stdCellValidPlanarAp  = 3"} $counts]} \
    "*given twice*" "repeated count"
refused {access::read_log [string map {"#stdCellPinCnt         = 1" "#stdCellPinCnt         = 0"} $counts]} \
    "*not connected*" "log of an unconnected pin"
refused {access::read_log [string map {"#stdCellPinCnt         = 1" "#stdCellPinCnt         = 2"} $counts]} \
    "*2 pins*" "log of two connected pins"
refused {access::read_log [string map {"#stdCellValidViaAp     = 6" "#stdCellValidViaAp     = 0" "#stdCellValidPlanarAp  = 2" "#stdCellValidPlanarAp  = 0"} $counts]} \
    "*#stdCellPinNoAp 0*" "zero counts without a pin reported as having none"
refused {access::read_log [string map {"\[INFO DRT-0166\]" "\[ERROR DRT-0074\] No access point for PIN/x.\n\[INFO DRT-0166\]"} $counts]} \
    "*DRT-0074*" "another error"
refused {access::read_log "garbage\n\x00\x01 binary"} "*did not run*" "a file that is no log"
refused {access::read_log ""} "*did not run*" "an empty log"

# truncated
set cut [string first "\[INFO DRT-0166\]" $counts]
refused {access::read_log [string range $counts 0 [expr {$cut - 1}]]} "*cut off*" "log cut before the end of pin access"
set cut [string first "#stdCellValidViaAp" $counts]
refused {access::read_log [string range $counts 0 [expr {$cut - 1}]]} "*cut off*" "log cut inside the counts"
set cut [string first "\[ERROR DRT-0073\]" $none]
refused {access::read_log "[string range $none 0 [expr {$cut - 1}]]Segmentation fault\n"} "*cut off*" "crash after the start"

# ============================================================================
# fewest
# ============================================================================

set more  [row c A INPUT alone R0 3 0]
set fewer [row c B INPUT alone MX 1 0]
expect {[dict get [access::fewest [list $more $fewer]] pin] eq "B"} "fewest, fewer last"
expect {[dict get [access::fewest [list $fewer $more]] pin] eq "B"} "fewest, fewer first"
set planar [row c P INPUT alone R0 1 2]
expect {[dict get [access::fewest [list $planar $fewer]] pin] eq "B"} "fewest by the larger of via and planar"
expect {[dict get [access::fewest [list $fewer $planar]] pin] eq "B"} "fewest by the larger of via and planar, reversed"
set equal [row c E INPUT alone R0 1 0]
expect {[dict get [access::fewest [list $equal $fewer]] pin] eq "E"} "fewest keeps the first of equals"
refused {access::fewest {}} "*no rows*" "fewest of nothing"

# ============================================================================
# LEF copies
# ============================================================================

set lefPath [file join $root tests cases access two_layer.lef]
set lef [access::slurp $lefPath]
set macro [access::read_macro $lef two_layer $lefPath]
expect {[dict get $macro size] eq {2.300 2.720} && [dict get $macro site] eq "unithd"} "size and site"
expect {[access::signal_pins $macro] eq {{A INPUT} {Y OUTPUT} {CLK INPUT}}} "signal pins: [access::signal_pins $macro]"

# A kept: Y and CLK go to OBS on their own layers, supplies stay
set copy [access::pin_copy $macro A two_layer__A]
expect {[dict keys [dict get $copy pins]] eq {A VGND VNB VPWR}} "pins of the A copy: [dict keys [dict get $copy pins]]"
expect {[dict get $copy pins A] eq [dict get $macro pins A]} "A is copied whole"
set obs [dict get $copy obs]
foreach line {
    "RECT 1.755 0.425 1.925 2.295 ;" "RECT 1.525 0.425 1.925 0.595 ;" "RECT 1.465 0.440 2.215 0.580 ;"
    "RECT 1.465 2.140 2.215 2.280 ;" "RECT 1.295 1.105 1.465 1.615 ;" "RECT 0.000 -0.085 2.300 0.085 ;"
} {
    expect {$line in $obs} "OBS of the A copy holds '$line'"
}
set metal1 [lsearch -exact $obs "LAYER met1 ;"]
expect {$metal1 >= 0 && [lindex $obs [expr {$metal1 + 1}]] eq "RECT 1.465 0.440 2.215 0.580 ;"} "Y's met1 stays on met1"
expect {[lsearch -all -exact $obs "LAYER li1 ;"] ne "" && [llength [lsearch -all -exact $obs "LAYER li1 ;"]] == 3} "three li1 groups in OBS"

# the written copy reads back, renamed, with the same shapes
set text [access::write_macro $copy]
set back [access::read_macro $text two_layer__A]
expect {[dict get $back pins] eq [dict get $copy pins] && [dict get $back obs] eq $obs} "copy reads back"
expect {[string match "*FOREIGN two_layer__A ;*" $text] && ![string match "*PIN Y*" $text]} "copy is renamed and drops Y"

# Y kept: both of A's PORTs, on li1 and met1, go to OBS
set copy [access::pin_copy $macro Y]
set obs [dict get $copy obs]
foreach line {"RECT 0.145 0.765 0.315 1.955 ;" "RECT 0.145 1.955 0.545 2.125 ;" "RECT 0.085 1.100 0.975 1.280 ;" "RECT 0.835 0.765 1.005 1.615 ;"} {
    expect {$line in $obs} "OBS of the Y copy holds '$line'"
}
expect {[dict get $copy name] eq "two_layer"} "copy keeps its name when not renamed"

# the other macro of the file is read alone
set other [access::read_macro $lef two_layer_other $lefPath]
expect {[dict keys [dict get $other pins]] eq {A} && [dict get $other obs] eq {}} "second macro of a file"

# refused
refused {access::pin_copy $macro Z} "*has no pin Z*" "pin missing from the LEF"
refused {access::pin_copy $macro VGND} "*supply pin*" "supply pin kept"
refused {access::read_macro $lef nokit_cell $lefPath} "*has no MACRO nokit_cell*" "missing macro"
refused {access::read_macro [string map {"RECT 0.835 0.765 1.005 1.615 ;" "RECT 0.835 0.765 1.005 ;"} $lef] two_layer} \
    "*four numbers*" "RECT with three numbers"
refused {access::read_macro [string map {"RECT 0.835 0.765 1.005 1.615 ;" "RECT 0.835 0.765 1.005 1.615"} $lef] two_layer} \
    "*does not end in*" "RECT without a semicolon"
refused {access::read_macro [string map {"RECT 0.835 0.765 1.005 1.615 ;" "RECT 0.835 0.765 l.005 1.615 ;"} $lef] two_layer} \
    "*not a number*" "RECT with a letter for a digit"
refused {access::read_macro [string map {"      LAYER li1 ;\n        RECT 0.835" "        RECT 0.835"} $lef] two_layer} \
    "*without a LAYER*" "PORT without a LAYER"
refused {access::read_macro [string range $lef 0 [expr {[string first "END Y" $lef] - 1}]] two_layer} \
    "*ends inside MACRO*" "LEF cut inside a pin"
refused {access::read_macro [string map {"END two_layer\n" ""} $lef] two_layer} "*inside MACRO*" "MACRO without its END"
refused {access::read_macro [string map {"SIZE 2.300 BY 2.720 ;" ""} $lef] two_layer} "*no SIZE*" "macro without a size"

# ============================================================================
# tables
# ============================================================================

set rows [list [row c A INPUT alone R0 2 0] [row c Y OUTPUT alone MX 6 2]]
lset rows 0 [dict replace [lindex $rows 0] note "a note, with a comma and \"quotes\""]
set text [access::write_table $rows]
expect {[access::read_table "# comment\n$text"] eq $rows} "table reads back"
refused {access::read_table [string map {"cell,pin" "cell,pins"} $text]} "*header*" "table with a wrong header"
refused {access::read_table [string map {",2,0," ",two,0,"} $text]} "*not a count*" "table with a word for a count"
refused {access::read_table [string map {",alone,R0," ",lonely,R0,"} $text]} "*unknown context*" "table with an unknown context"
refused {access::read_table "$text[lindex [split $text \n] 1]\n"} "*given twice*" "table with a row twice"
refused {access::read_table "[lindex [split $text \n] 0]\nc,A,INPUT,alone,R0,2\n"} "*fields*" "table with a short row"
refused {access::read_table ""} "*no header*" "empty table"
refused {access::read_table "[lindex [split $text \n] 0]\nc,A,INPUT,alone,R0,2,0,,\"open\n"} "*unclosed quote*" "table with an open quote"

expect {[access::read_pending "# c\naccess:c:A  one point, see its row\nstudy:x  y\naccess:c:B\n"] eq {c:A}} "pending rows of the access kind, each with a reason"

# ============================================================================
# recount
# ============================================================================

set atLimit [list [row c A INPUT alone R0 2 0] [row c A INPUT alone MX 2 0] [row c Y OUTPUT alone R0 1 0]]
set result [access::compare $atLimit $atLimit {}]
expect {[dict get $result faults] eq {} && [dict get $result misses] eq {}} "two points need no pending row; outputs have no limit"

set pastLimit [list [row c A INPUT alone R0 2 0] [row c A INPUT alone MX 1 0] [row c Y OUTPUT alone R0 1 0]]
set result [access::compare $pastLimit $pastLimit {}]
expect {[llength [dict get $result faults]] == 1 && [string match "*c:A: 1 access points (alone MX)*no access:c:A row*" [dict get $result faults]]} \
    "one point without a pending row fails: [dict get $result faults]"
set result [access::compare $pastLimit $pastLimit {c:A}]
expect {[dict get $result faults] eq {} && [llength [dict get $result misses]] == 1} "one point with its pending row is a listed miss"
set result [access::compare $atLimit $atLimit {c:A}]
expect {[string match "*still lists access:c:A*" [dict get $result faults]]} "a pending row for a pin that has two fails"

# a count that moved, in either direction
set result [access::compare $atLimit [lreplace $atLimit 0 0 [row c A INPUT alone R0 3 0]] {}]
expect {[string match "*via 3, table says 2*" [dict get $result faults]]} "count above the table fails"
set result [access::compare [lreplace $atLimit 0 0 [row c A INPUT alone R0 3 0]] $atLimit {}]
expect {[string match "*via 2, table says 3*" [dict get $result faults]]} "count below the table fails"
set result [access::compare $atLimit [lrange $atLimit 0 1] {}]
expect {[string match "*not counted*" [dict get $result faults]]} "row missing from the recount fails"
set result [access::compare [lrange $atLimit 0 1] $atLimit {}]
expect {[string match "*no row in the committed table*" [dict get $result faults]]} "row missing from the table fails"
set other [list [row k A INPUT alone R0 5 0]]
set result [access::compare [concat $atLimit $other] $atLimit {} {c}]
expect {[dict get $result faults] eq {}} "rows of cells not recounted are left alone"

puts "test_access: $checks checks, $failures failed"
exit [expr {$failures > 0}]
