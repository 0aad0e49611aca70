# ----------------------------------------------------------------------------
# count.tcl  pin access counts of whole cells, and the recount
# ----------------------------------------------------------------------------
package require json
source [file join [file dirname [info script]] access.tcl]

proc usage {} {
    puts stderr "usage: tclsh count.tcl --work DIR --platform DIR --kit-lef FILE \[--jobs N\]
                    (--table OUT.csv | --check COMMITTED.csv --pending FILE)
                    \[--expect CELL/PIN/CONTEXT/ORIENTATION=POINTS ...\] \[--site-lef FILE ...\]
                    --cell NAME --lef FILE \[--json FILE\] (--func FILE | --pins \"PIN ...\") ..."
    exit 2
}

# ============================================================================
# arguments
# ============================================================================

set option(jobs)      [exec nproc]
set option(site_lefs) {}
set option(expect)    {}
set cells {}
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments flag value]
    if {$value eq ""} usage
    switch -- $flag {
        --work     { set option(work) [file normalize $value] }
        --platform { set option(platform) [file normalize $value] }
        --kit-lef  { set option(kit_lef) [file normalize $value] }
        --jobs     { if {![string is digit -strict $value] || $value < 1} usage; set option(jobs) $value }
        --table    { set option(table) $value }
        --check    { set option(check) $value }
        --pending  { set option(pending) $value }
        --expect   { lappend option(expect) $value }
        --site-lef { lappend option(site_lefs) [file normalize $value] }
        --cell     { lappend cells [dict create name $value] }
        --lef - --json - --func - --pins {
            if {![llength $cells]} usage
            set cells [lreplace $cells end end [dict replace [lindex $cells end] [string range $flag 2 end] $value]]
        }
        default usage
    }
}
foreach name {work platform kit_lef} {
    if {![info exists option($name)]} usage
}
if {[info exists option(table)] == [info exists option(check)]} usage
if {[info exists option(check)] != [info exists option(pending)]} usage
if {![llength $cells]} usage

set failures {}
proc fail {text} {
    lappend ::failures $text
}

# ============================================================================
# cells and their pins
# ============================================================================

# pins of a .func file: every pin line that is not a supply
proc func_pins {path} {
    set pins {}
    foreach line [split [access::slurp $path] "\n"] {
        if {[regexp {^pin\s+(\S+)\s+(\S+)} $line -> pin kind] && $kind in {input output inout}} { lappend pins $pin }
    }
    if {![llength $pins]} { error "$path names no signal pin" }
    return $pins
}

# predicted points of each pin in gorvel_place's report
proc predictions {path} {
    set report [json::json2dict [access::slurp $path]]
    set result [dict create]
    foreach pin [dict get $report pins] {
        set points {}
        foreach point [dict get $pin access_um] {
            lassign $point x y layer
            lappend points [format "%s %.3f %.3f" $layer $x $y]
        }
        if {[llength $points] != [dict get $pin access_points]} { error "$path: pin [dict get $pin name] lists [llength $points] points, counts [dict get $pin access_points]" }
        dict set result [dict get $pin name] $points
    }
    return $result
}

set runs {}
foreach cell $cells {
    set name [dict get $cell name]
    if {[catch {
        if {![dict exists $cell lef]} { error "no --lef" }
        set macro [access::read_macro [access::slurp [dict get $cell lef]] $name [dict get $cell lef]]
        if {[dict exists $cell func]} {
            set named [func_pins [dict get $cell func]]
        } elseif {[dict exists $cell pins]} {
            set named [dict get $cell pins]
        } else {
            error "neither --func nor --pins"
        }
        set predicted [dict create]
        if {[dict exists $cell json]} { set predicted [predictions [dict get $cell json]] }
        set directions [dict create {*}[concat {*}[access::signal_pins $macro]]]
        dict for {pin direction} $directions {
            if {$pin ni $named} { error "LEF pin $pin is not a pin of the cell's specification" }
        }
        foreach pin $named {
            if {![dict exists $directions $pin]} { error "pin $pin is missing from [dict get $cell lef]" }
            set direction [dict get $directions $pin]
            if {[dict size $predicted] && ![dict exists $predicted $pin]} { error "pin $pin has no prediction in [dict get $cell json]" }
            foreach context $access::contexts {
                foreach orientation $access::orientations {
                    lappend runs [dict create cell $name pin $pin direction $direction context $context \
                                      orientation $orientation lef [file normalize [dict get $cell lef]] \
                                      predicted [expr {[dict size $predicted] ? [dict get $predicted $pin] : "-"}]]
                }
            }
        }
    } message]} {
        fail "$name: $message"
    }
}
if {[llength $failures]} {
    foreach text $failures { puts stderr "access: $text" }
    exit 1
}

# ============================================================================
# OpenROAD runs, one folder and one thread each
# ============================================================================

proc run_folder {run} {
    return [file join $::option(work) [dict get $run cell] [dict get $run pin]-[dict get $run context]-[dict get $run orientation]]
}

proc start {index} {
    set run [lindex $::runs $index]
    set folder [run_folder $run]
    file delete -force -- $folder
    file mkdir $folder
    set script "array set run \{\n"
    foreach {key value} [list platform $::option(platform) lef [dict get $run lef] kit_lef $::option(kit_lef) \
                             cell [dict get $run cell] pin [dict get $run pin] context [dict get $run context] \
                             orientation [dict get $run orientation] site_lefs $::option(site_lefs)] {
        append script "    [list $key $value]\n"
    }
    append script "\}\nsource [list [file normalize [file join [file dirname [info script]] pin_access.tcl]]]\n"
    access::spill [file join $folder run.tcl] $script
    set pipe [open |[list sh -c {cd "$1" && exec openroad -no_init -exit run.tcl > log 2>&1} sh $folder] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list finish $pipe $index]
    incr ::running
}

proc finish {pipe index} {
    read $pipe
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status [lindex $code 2] }
            CHILDKILLED { set status "killed by [lindex $code 2]" }
            default     { set status "failed: $message" }
        }
    }
    lset ::status $index $status
    incr ::running -1
    if {$::next < [llength $::runs]} {
        start $::next
        incr ::next
    }
    if {$::running == 0} { set ::done 1 }
}

set status [lrepeat [llength $runs] ""]
set running 0
set next 0
while {$next < [llength $runs] && $next < $option(jobs)} {
    start $next
    incr next
}
if {$running} { vwait done }

# ============================================================================
# logs to rows
# ============================================================================

proc note {run points} {
    set predicted [dict get $run predicted]
    if {$predicted eq "-"} { return "" }
    set found [lsort -unique $points]
    set expected [lsort -unique $predicted]
    set extra [lmap point $found { expr {$point in $expected ? [continue] : "($point)"} }]
    set missing [lmap point $expected { expr {$point in $found ? [continue] : "($point)"} }]
    if {![llength $extra] && ![llength $missing]} { return "" }
    set text "OpenROAD found [llength $found] points, gorvel_place predicted [llength $expected]"
    if {[llength $extra]} { append text ". Off the predicted grid or on shapes the model skips: [join $extra {, }]" }
    if {[llength $missing]} { append text ". Predicted but not valid in OpenROAD: [join $missing {, }]" }
    return $text
}

set rows {}
foreach run $runs status $status {
    set label "[dict get $run cell] pin [dict get $run pin] ([dict get $run context] [dict get $run orientation])"
    set log [file join [run_folder $run] log]
    if {[catch {
        if {![file exists $log]} { error "no log, OpenROAD did not start (exit $status)" }
        set text [access::slurp $log]
        set counts [access::read_log $text $log]
        set term [dict get $counts term]
        if {$term ne "" && $term ne "dut/[dict get $run pin]"} { error "DRT-0073 names $term, not dut/[dict get $run pin]" }
        if {$term eq "" && $status ne "0"} { error "OpenROAD exited with $status after a whole count" }
        if {$term ne "" && $status ne "1"} { error "OpenROAD exited with $status after DRT-0073" }
        set points [regexp -all -inline -line {^gorvel access point (\S+ \S+ \S+)$} $text]
        set points [lmap {whole point} $points { set point }]
        if {$term eq "" && [llength [lsort -unique $points]] < [access::points $counts]} {
            error "[llength $points] access points listed, fewer than the [access::points $counts] counted"
        }
        set predicted [dict get $run predicted]
        lappend rows [dict create cell [dict get $run cell] pin [dict get $run pin] direction [dict get $run direction] \
                          context [dict get $run context] orientation [dict get $run orientation] \
                          via [dict get $counts via] planar [dict get $counts planar] \
                          predicted [expr {$predicted eq "-" ? "" : [llength $predicted]}] note [note $run $points]]
    } message]} {
        fail "$label: $message"
    }
}

# outside reference
foreach expectation $option(expect) {
    if {![regexp {^([^/]+)/([^/]+)/([^/]+)/([^/=]+)=(\d+)$} $expectation -> cell pin context orientation wanted]} {
        fail "cannot read --expect $expectation"
        continue
    }
    set found 0
    foreach row $rows {
        if {[dict get $row cell] eq $cell && [dict get $row pin] eq $pin && [dict get $row context] eq $context &&
            [dict get $row orientation] eq $orientation} {
            set found 1
            if {[access::points $row] != $wanted} { fail "$cell pin $pin ($context $orientation): [access::points $row] access points, the reference gives $wanted" }
        }
    }
    if {!$found} { fail "$expectation: no such count" }
}

if {[llength $failures]} {
    foreach text $failures { puts stderr "access: $text" }
    exit 1
}

# fewest on an input of each cell
foreach cell [lsort -unique [lmap row $rows { dict get $row cell }]] {
    set inputs [lmap row $rows { expr {[dict get $row cell] eq $cell && [dict get $row direction] eq "INPUT" ? $row : [continue]} }]
    if {![llength $inputs]} continue
    set least [access::fewest $inputs]
    puts "access: $cell fewest on an input: [access::points $least] ([dict get $least pin] [dict get $least context] [dict get $least orientation])"
}

# ============================================================================
# table or recount
# ============================================================================

set header "# Generated by scripts/access/count.tcl (make access) from OpenROAD pin_access runs, one pin at a time.\n"
append header "# A pin's access points are the larger of its via and planar counts.\n"
set table [access::write_table $rows]
if {[info exists option(table)]} {
    access::spill $option(table) $header$table
    puts "access: [llength $rows] counts in $option(table)"
    exit 0
}

access::spill [file join $option(work) access.csv] $header$table
if {[catch {
    set committed [access::read_table [access::slurp $option(check)] $option(check)]
    set pending [access::read_pending [access::slurp $option(pending)]]
    set result [access::compare $committed $rows $pending [lsort -unique [lmap row $rows { dict get $row cell }]]]
} message]} {
    puts stderr "access: recount: $message"
    exit 1
}
foreach text [dict get $result misses] { puts "access: miss: $text" }
foreach text [dict get $result faults] { puts stderr "access: $text" }
if {[llength [dict get $result faults]]} { exit 1 }
puts "access: [llength $rows] counts agree with $option(check), [llength [dict get $result misses]] listed misses"
exit 0
