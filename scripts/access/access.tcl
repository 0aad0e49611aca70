# ----------------------------------------------------------------------------
# access.tcl  LEF pin copies, pin_access logs and access tables
# ----------------------------------------------------------------------------
namespace eval access {
    variable contexts     {alone abut_self abut_dfxtp_1}
    variable orientations {R0 MX}
    variable minimum      2
    variable columns      {cell pin direction context orientation via planar predicted note}
}

# ============================================================================
# files
# ============================================================================

proc access::slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# written through a temporary name, so a failed run leaves no half file
proc access::spill {path text} {
    set handle [open $path.partial w]
    puts -nonewline $handle $text
    close $handle
    file rename -force -- $path.partial $path
}

# ============================================================================
# LEF macros
# ============================================================================

proc access::statement {line} {
    set text [string trim $line]
    set hash [string first "#" $text]
    if {$hash >= 0} { set text [string trim [string range $text 0 [expr {$hash - 1}]]] }
    return $text
}

proc access::number {text} {
    return [string is double -strict $text]
}

# geometry statements allowed in a PORT or OBS
proc access::check_geometry {text where} {
    set words [regexp -all -inline {\S+} $text]
    if {[lindex $words end] ne ";"} { error "$where: '$text' does not end in ';'" }
    set words [lrange $words 0 end-1]
    set head [lindex $words 0]
    set values [lrange $words 1 end]
    if {[lindex $values 0] eq "MASK"} { set values [lrange $values 2 end] }
    switch -- $head {
        LAYER {
            if {[llength $words] < 2} { error "$where: LAYER without a name" }
        }
        RECT {
            if {[llength $values] != 4} { error "$where: RECT needs four numbers: '$text'" }
            foreach value $values {
                if {![number $value]} { error "$where: '$value' is not a number in '$text'" }
            }
            lassign $values left bottom right top
            if {$right <= $left || $top <= $bottom} { error "$where: empty RECT '$text'" }
        }
        POLYGON {
            if {[llength $values] < 6 || [llength $values] % 2} { error "$where: POLYGON needs pairs: '$text'" }
            foreach value $values {
                if {![number $value]} { error "$where: '$value' is not a number in '$text'" }
            }
        }
        WIDTH {
            if {[llength $values] != 1 || ![number [lindex $values 0]]} { error "$where: bad WIDTH '$text'" }
        }
        VIA {
            if {[llength $values] != 3 || ![number [lindex $values 0]] || ![number [lindex $values 1]]} {
                error "$where: bad VIA '$text'"
            }
        }
        default { error "$where: unparsed line '$text'" }
    }
}

# One MACRO of a LEF text as a dict: lines (its own statements), pins (name ->
# direction, use, lines, ports) in order, obs (geometry lines), size, site.
proc access::read_macro {text macro {source LEF}} {
    set lines [split $text "\n"]
    set count [llength $lines]
    set start -1
    for {set index 0} {$index < $count} {incr index} {
        if {[regexp {^MACRO\s+(\S+)$} [statement [lindex $lines $index]] -> name] && $name eq $macro} {
            set start $index
            break
        }
    }
    if {$start < 0} { error "$source has no MACRO $macro" }

    set own {}
    set pins [dict create]
    set obs {}
    set size {}
    set site {}
    set state macro
    set closed 0
    for {set index [expr {$start + 1}]} {$index < $count} {incr index} {
        set text [statement [lindex $lines $index]]
        set where "$source line [expr {$index + 1}]"
        if {$text eq ""} continue
        switch -- $state {
            macro {
                if {$text eq "END $macro"} { set closed 1; break }
                if {[regexp {^PIN\s+(\S+)$} $text -> pin]} {
                    if {[dict exists $pins $pin]} { error "$where: pin $pin given twice" }
                    set record [dict create direction "" use SIGNAL lines {} ports {}]
                    set state pin
                } elseif {$text eq "OBS"} {
                    set state obs
                } elseif {[regexp {^(MACRO|END)\M} $text]} {
                    error "$where: '$text' inside MACRO $macro"
                } else {
                    if {[regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$} $text -> width height]} {
                        if {![number $width] || ![number $height]} { error "$where: bad SIZE '$text'" }
                        set size [list $width $height]
                    }
                    regexp {^SITE\s+(\S+)\s*;$} $text -> site
                    lappend own $text
                }
            }
            pin {
                if {$text eq "END $pin"} {
                    dict set pins $pin $record
                    set state macro
                    continue
                }
                if {$text eq "PORT"} {
                    set port {}
                    set state port
                } elseif {[regexp {^(PIN|OBS|MACRO|END)\M} $text]} {
                    error "$where: '$text' inside PIN $pin"
                } else {
                    if {[regexp {^DIRECTION\s+(\S+)\s*;$} $text -> value]} { dict set record direction $value }
                    if {[regexp {^USE\s+(\S+)\s*;$} $text -> value]} { dict set record use $value }
                    dict set record lines [concat [dict get $record lines] [list $text]]
                }
            }
            port {
                if {$text eq "END"} {
                    if {[llength $port] == 0} { error "$where: empty PORT of pin $pin" }
                    dict set record ports [concat [dict get $record ports] [list $port]]
                    set state pin
                    continue
                }
                if {[regexp {^CLASS\s} $text]} continue
                check_geometry $text $where
                if {[llength $port] == 0 && ![string match "LAYER *" $text]} {
                    error "$where: PORT of pin $pin starts without a LAYER"
                }
                lappend port $text
            }
            obs {
                if {$text eq "END"} { set state macro; continue }
                check_geometry $text $where
                if {[llength $obs] == 0 && ![string match "LAYER *" $text]} {
                    error "$where: OBS starts without a LAYER"
                }
                lappend obs $text
            }
        }
    }
    if {!$closed} { error "$source ends inside MACRO $macro (no 'END $macro')" }
    if {[llength $size] != 2} { error "$source: MACRO $macro has no SIZE" }
    if {[dict size $pins] == 0} { error "$source: MACRO $macro has no PIN" }
    return [dict create name $macro lines $own pins $pins obs $obs size $size site $site]
}

proc access::is_signal {pin} {
    return [expr {[dict get $pin use] ni {POWER GROUND}}]
}

# the signal pins of a macro, each as {name direction}
proc access::signal_pins {macro} {
    set result {}
    dict for {name pin} [dict get $macro pins] {
        if {[is_signal $pin]} { lappend result [list $name [dict get $pin direction]] }
    }
    return $result
}

proc access::write_macro {macro} {
    set name [dict get $macro name]
    set out "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\nMACRO $name\n"
    foreach line [dict get $macro lines] {
        if {[regexp {^FOREIGN\s} $line]} { set line "FOREIGN $name ;" }
        append out "  $line\n"
    }
    dict for {pinName pin} [dict get $macro pins] {
        append out "  PIN $pinName\n"
        foreach line [dict get $pin lines] { append out "    $line\n" }
        foreach port [dict get $pin ports] {
            append out "    PORT\n"
            foreach line $port { append out "      $line\n" }
            append out "    END\n"
        }
        append out "  END $pinName\n"
    }
    if {[llength [dict get $macro obs]]} {
        append out "  OBS\n"
        foreach line [dict get $macro obs] { append out "    $line\n" }
        append out "  END\n"
    }
    append out "END $name\nEND LIBRARY\n"
    return $out
}

# The macro with one signal pin kept and every other signal pin's shapes moved
# to OBS on the same layers. Supply and body pins stay pins.
proc access::pin_copy {macro keep {rename ""}} {
    set pins [dict get $macro pins]
    if {![dict exists $pins $keep]} { error "[dict get $macro name] has no pin $keep" }
    if {![is_signal [dict get $pins $keep]]} { error "[dict get $macro name] pin $keep is a supply pin" }
    set obs [dict get $macro obs]
    set kept [dict create]
    dict for {name pin} $pins {
        if {$name eq $keep || ![is_signal $pin]} {
            dict set kept $name $pin
            continue
        }
        foreach port [dict get $pin ports] { lappend obs {*}$port }
    }
    dict set macro pins $kept
    dict set macro obs $obs
    if {$rename ne ""} { dict set macro name $rename }
    return $macro
}

# ============================================================================
# pin_access logs
# ============================================================================

# The counts of one pin_access run. OpenROAD stops with DRT-0073 on a pin that
# has no access point, and that log gives a zero. A log that stops before the
# end of pin access, lacks a count, repeats or garbles one, or holds any other
# error fails.
proc access::read_log {text {source log}} {
    set wanted {stdCellValidViaAp stdCellValidPlanarAp stdCellPinCnt stdCellPinNoAp}
    set counts [dict create]
    set started 0
    set finished 0
    set noAccess ""
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trimright $line]
        set where "$source line $number"
        if {[regexp {\[INFO DRT-0165\] Start pin access} $line]} { set started 1 }
        if {[regexp {\[INFO DRT-0166\] Complete pin access} $line]} { set finished 1 }

        # errors
        if {[regexp {^\[ERROR DRT-0073\] No access point for (\S+)} $line -> term] && $started && $noAccess eq ""} {
            set noAccess $term
            continue
        }
        if {$noAccess ne "" && [regexp {^Error: .* DRT-0073$} $line]} continue
        if {[regexp {^\[ERROR} $line] || [regexp {^Error:} $line]} { error "$where: $line" }
        if {$noAccess ne ""} continue

        # counts
        if {![string match "#*" $line] || !$started} continue
        if {![regexp {^#([^=]*\S)\s*=\s*(\S+)$} $line -> name value] || ![string is digit -strict $value]} {
            error "$where: unparsed count '$line'"
        }
        if {$name ni $wanted} continue
        if {[dict exists $counts $name]} { error "$where: #$name given twice" }
        dict set counts $name $value
    }
    if {!$started} { error "$source: no 'Start pin access' line, so pin_access did not run" }
    if {$noAccess ne ""} {
        if {[dict size $counts]} { error "$source: counts printed beside DRT-0073 for $noAccess" }
        return [dict create via 0 planar 0 term $noAccess]
    }
    if {!$finished} { error "$source: cut off before 'Complete pin access'" }
    foreach name $wanted {
        if {![dict exists $counts $name]} { error "$source: no #$name count" }
    }
    set pins [dict get $counts stdCellPinCnt]
    if {$pins == 0} { error "$source: OpenROAD counted no pin, so the pin was not connected to a net" }
    if {$pins != 1} { error "$source: OpenROAD counted $pins pins where one was connected" }
    set via [dict get $counts stdCellValidViaAp]
    set planar [dict get $counts stdCellValidPlanarAp]
    set none [dict get $counts stdCellPinNoAp]
    if {$none || !($via + $planar)} { error "$source: #stdCellPinNoAp $none with $via via and $planar planar points" }
    return [dict create via $via planar $planar term ""]
}

# ============================================================================
# access tables
# ============================================================================

# One point can take both a via and a planar route, and OpenROAD counts it
# under both, so the larger count is the least number of points it found.
proc access::points {row} {
    return [expr {max([dict get $row via], [dict get $row planar])}]
}

# the row with the fewest access points; the first of equals
proc access::fewest {rows} {
    if {[llength $rows] == 0} { error "no rows to pick the fewest from" }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[points $row] < [points $best]} { set best $row }
    }
    return $best
}

proc access::csv_line {values} {
    set fields {}
    foreach value $values {
        if {[regexp {[",]} $value]} { set value "\"[string map {\" \"\"} $value]\"" }
        lappend fields $value
    }
    return [join $fields ,]
}

proc access::csv_fields {line where} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line [expr {$index + 1}]] eq "\""} {
                    append field "\""
                    incr index
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} { error "$where: unclosed quote" }
    lappend fields $field
    return $fields
}

proc access::write_table {rows} {
    variable columns
    set out "[csv_line $columns]\n"
    foreach row $rows {
        set values {}
        foreach column $columns { lappend values [dict get $row $column] }
        append out "[csv_line $values]\n"
    }
    return $out
}

# rows of an access table; lines starting with # are comments
proc access::read_table {text {source table}} {
    variable columns
    variable contexts
    variable orientations
    set rows {}
    set header 0
    set number 0
    set seen [dict create]
    foreach line [split $text "\n"] {
        incr number
        set where "$source line $number"
        if {[string trim $line] eq "" || [string match "#*" $line]} continue
        set fields [csv_fields $line $where]
        if {!$header} {
            if {$fields ne $columns} { error "$where: header is not '[join $columns ,]'" }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} { error "$where: [llength $fields] fields, not [llength $columns]" }
        set row [dict create]
        foreach column $columns value $fields { dict set row $column $value }
        foreach column {via planar} {
            if {![string is digit -strict [dict get $row $column]]} { error "$where: $column '[dict get $row $column]' is not a count" }
        }
        set predicted [dict get $row predicted]
        if {$predicted ne "" && ![string is digit -strict $predicted]} { error "$where: predicted '$predicted' is not a count" }
        if {[dict get $row context] ni $contexts} { error "$where: unknown context '[dict get $row context]'" }
        if {[dict get $row orientation] ni $orientations} { error "$where: unknown orientation '[dict get $row orientation]'" }
        if {[dict get $row direction] ni {INPUT OUTPUT INOUT}} { error "$where: unknown direction '[dict get $row direction]'" }
        set key [row_key $row]
        if {[dict exists $seen $key]} { error "$where: $key given twice" }
        dict set seen $key 1
        lappend rows $row
    }
    if {!$header} { error "$source: no header line" }
    return $rows
}

proc access::row_key {row} {
    return [join [list [dict get $row cell] [dict get $row pin] [dict get $row context] [dict get $row orientation]] /]
}

# pending rows of the form access:CELL:PIN
proc access::read_pending {text} {
    set keys {}
    foreach line [split $text "\n"] {
        if {[regexp {^access:(\S+):(\S+)\s+\S} $line -> cell pin]} { lappend keys "$cell:$pin" }
    }
    return $keys
}

# Fresh counts against the committed table and the pending list. Returns the
# faults (each fails the recount) and the misses (input pins under the minimum
# with a pending row), as a dict.
proc access::compare {committed fresh pending {cells {}}} {
    variable minimum
    set faults {}
    set misses {}
    set before [dict create]
    foreach row $committed {
        if {[llength $cells] && [dict get $row cell] ni $cells} continue
        dict set before [row_key $row] $row
    }
    set after [dict create]
    foreach row $fresh { dict set after [row_key $row] $row }

    dict for {key row} $after {
        if {![dict exists $before $key]} {
            lappend faults "$key: counted [points $row], no row in the committed table"
            continue
        }
        set old [dict get $before $key]
        foreach column {via planar} {
            if {[dict get $old $column] != [dict get $row $column]} {
                lappend faults "$key: $column [dict get $row $column], table says [dict get $old $column]"
            }
        }
    }
    dict for {key row} $before {
        if {![dict exists $after $key]} { lappend faults "$key: in the committed table, not counted" }
    }

    # the least of each input pin over every context
    set pins [dict create]
    foreach row $fresh {
        if {[dict get $row direction] ne "INPUT"} continue
        dict lappend pins "[dict get $row cell]:[dict get $row pin]" $row
    }
    dict for {pin rows} $pins {
        set least [fewest $rows]
        set listed [expr {$pin in $pending}]
        if {[points $least] < $minimum} {
            set text "$pin: [points $least] access points ([dict get $least context] [dict get $least orientation])"
            if {$listed} {
                lappend misses $text
            } else {
                lappend faults "$text, under $minimum with no access:$pin row in signoff/pending"
            }
        } elseif {$listed} {
            lappend faults "$pin: [points $least] access points or more, yet signoff/pending still lists access:$pin"
        }
    }
    return [dict create faults $faults misses $misses]
}
