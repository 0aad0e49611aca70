# stream.tcl -- write one cell's GDS and LEF from its .mag (Magic, batch).
#
#   GORVEL_CELL=name GORVEL_MAG_DIR=dir GORVEL_GDS=out.gds GORVEL_LEF=out.lef \
#   magic -dnull -noconsole \
#         -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         scripts/stream.tcl </dev/null
#
# (scripts/stream.sh CELL MAG_DIR GDS LEF does the same.)
#
# Exit status 0 only when both files are written and pass the checks below.
# On any failure: a message on stderr, exit status 1, and neither output
# exists (old copies are removed too, so make cannot take them as current).
# Both files are written under temporary names and renamed at the end.
#
# Checks: the .mag is linted before loading, because Magic drops unknown
# layers and bad lines with only a printed warning; the cell has ports and a
# FIXED_BBOX; the GDS is a whole stream that holds the cell; the LEF has the
# macro, the FIXED_BBOX size and one PIN with geometry for each port.
#
# LEF: CLASS, SITE and SYMMETRY come from the properties LEFclass, LEFsite
# and LEFsymmetry, defaulting to CORE, unithd and "X Y".  Pins come from the
# port labels (direction from the port class, USE from the port use); all
# other metal is written as OBS.  Magic writes no date or comment into a LEF
# (the script refuses one that has a comment), so the same .mag gives the
# same bytes.
# GDS: the BGNLIB and BGNSTR dates are set to 1970-01-01 00:00:00, so the
# GDS is byte-identical between runs too.

namespace eval gorvel_stream {
    variable tmpfiles {}
    variable targets {}
}

proc gorvel_stream::fail {msg} {
    variable tmpfiles
    variable targets
    foreach f [concat $tmpfiles $targets] {
        catch {file delete -force -- $f}
    }
    puts stderr "stream.tcl: ERROR: $msg"
    flush stderr
    exit 1
}

proc gorvel_stream::note {msg} {
    puts stdout "stream.tcl: $msg"
    flush stdout
}

proc gorvel_stream::env_value {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "environment variable $name is not set"
    }
    return [string trim $::env($name)]
}

# Magic reads a .mag leniently: an unknown layer or a malformed line is
# reported on the terminal and skipped.  Refuse such files up front.
proc gorvel_stream::lint_mag {path cell magdir} {
    set fh [open $path r]
    set lines [split [read $fh] "\n"]
    close $fh
    if {[lindex $lines 0] ne "magic"} {
        error "$path: first line is not \"magic\""
    }
    set sections {labels properties end checkpaint error_s error_p error_ps}
    set section ""
    set subcells {}
    set n 0
    foreach line $lines {
        incr n
        set line [string trim $line]
        if {$line eq "" || $n == 1} continue
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section ni $sections && [tech layers $section] eq ""} {
                error "$path:$n: unknown layer \"$section\""
            }
            continue
        }
        set f [regexp -all -inline {\S+} $line]
        switch -- [lindex $f 0] {
            tech {
                if {[lindex $f 1] ne [tech name]} {
                    error "$path:$n: technology \"[lindex $f 1]\",\
                           but Magic has \"[tech name]\""
                }
            }
            magscale - timestamp - transform - box - string - port -
            parameters {}
            use {
                lappend subcells [lindex $f 1]
            }
            array {}
            rect - tri {
                if {![regexp {^(rect -?\d+ -?\d+ -?\d+ -?\d+|tri( -?\d+){4} [sn][ew])$} \
                          $line]} {
                    error "$path:$n: malformed line \"$line\""
                }
            }
            rlabel - flabel - label {
                set layer [lindex $f 1]
                if {$layer ne "space" && [tech layers $layer] eq ""} {
                    error "$path:$n: label on unknown layer \"$layer\""
                }
            }
            default {
                if {$section eq "properties"} continue
                error "$path:$n: unexpected line \"$line\""
            }
        }
    }
    if {$section ne "end"} {
        error "$path: no \"<< end >>\" line (truncated file?)"
    }
    # A subcell that cannot be found is made as an empty cell, silently.
    foreach sub [lsort -unique $subcells] {
        set found 0
        foreach dir [concat [list $magdir] [path search]] {
            if {[file readable [file join $dir $sub.mag]]} {
                set found 1
                break
            }
        }
        if {!$found} {
            error "$path: subcell \"$sub\" has no .mag in $magdir\
                   or on Magic's search path"
        }
    }
}

# Walk the GDS records: check that the stream is whole and holds $cell, and
# set the creation and modification dates to a fixed value.
proc gorvel_stream::fix_gds {path cell} {
    set fh [open $path rb]
    set data [read $fh]
    close $fh
    set size [string length $data]
    set fixed [binary format S12 {70 1 1 0 0 0 70 1 1 0 0 0}]
    set out {}
    set pos 0
    set first 1
    set ended 0
    set names {}
    while {$pos + 4 <= $size} {
        binary scan $data @${pos}Sucuc len rtype dtype
        if {$len < 4 || $len % 2 || $pos + $len > $size} {
            error "$path: broken record at byte $pos"
        }
        if {$first && $rtype != 0x00} {
            error "$path: does not start with a HEADER record"
        }
        set first 0
        set rec [string range $data $pos [expr {$pos + $len - 1}]]
        if {($rtype == 0x01 || $rtype == 0x05) && $len == 28} {
            # BGNLIB, BGNSTR: twelve 2-byte date fields
            set rec [string range $rec 0 3]$fixed
        } elseif {$rtype == 0x06} {
            # STRNAME, null-padded to even length
            lappend names [string trimright [string range $rec 4 end] "\0"]
        }
        append out $rec
        incr pos $len
        if {$rtype == 0x04} {
            set ended 1
            break
        }
    }
    if {!$ended} {
        error "$path: no ENDLIB record (truncated stream)"
    }
    if {[string trimright [string range $data $pos end] "\0"] ne ""} {
        error "$path: data after ENDLIB"
    }
    if {$cell ni $names} {
        error "$path: no structure named $cell (has: $names)"
    }
    set fh [open $path wb]
    puts -nonewline $fh $out
    close $fh
}

proc gorvel_stream::check_lef {path cell ports size} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    if {![regexp -line "^MACRO $cell\$" $text]
        || ![regexp -line "^END $cell\$" $text]
        || ![regexp -line {^END LIBRARY$} $text]} {
        error "$path: no complete MACRO $cell"
    }
    if {![regexp -line {^\s*SIZE (\S+) BY (\S+) ;$} $text -> w h]} {
        error "$path: no SIZE"
    }
    lassign $size sw sh
    if {abs($w - $sw) > 1e-4 || abs($h - $sh) > 1e-4} {
        error "$path: SIZE $w BY $h, but FIXED_BBOX is $sw by $sh"
    }
    foreach p $ports {
        set body ""
        regsub -all {[][{}()*+?.\\^$|]} $p {\\&} re
        if {![regexp "\n  PIN $re\n(.*?)\n  END " $text -> body]
            || ![string match "*RECT *" $body]} {
            error "$path: port $p has no PIN with geometry"
        }
    }
    # Magic writes no comments; a tool that does puts dates in them.
    if {[regexp -line {^\s*#.*$} $text line]} {
        error "$path: has a comment line \"$line\" (a date would make\
               the LEF vary between runs)"
    }
}

proc gorvel_stream::run {} {
    variable tmpfiles
    variable targets

    set cell [env_value GORVEL_CELL]
    set magdir [file normalize [env_value GORVEL_MAG_DIR]]
    set gds [file normalize [env_value GORVEL_GDS]]
    set lef [file normalize [env_value GORVEL_LEF]]
    set targets [list $gds $lef]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        error "cell name \"$cell\" is not a plain identifier"
    }
    if {$gds eq $lef} {
        error "GORVEL_GDS and GORVEL_LEF are the same file"
    }
    set mag [file join $magdir $cell.mag]
    if {![file isfile $mag] || ![file readable $mag]} {
        error "cannot read $mag"
    }

    # Remove old outputs first: after a failure none may remain.
    foreach f $targets {
        file delete -force -- $f
        file mkdir [file dirname $f]
        if {![file writable [file dirname $f]]} {
            # Magic would silently write CELL.lef into the working directory.
            error "cannot write into [file dirname $f]"
        }
    }
    set pid [pid]
    set gdstmp "$gds.tmp$pid"
    set leftmp "$lef.tmp$pid"
    set tmpfiles [list $gdstmp $leftmp]

    lint_mag $mag $cell $magdir

    # Load by full path, so a kit cell of the same name is never taken.
    load [file rootname $mag]
    if {[cellname list self] ne $cell} {
        error "Magic loaded \"[cellname list self]\", not $cell"
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1 || ($x2 - $x1 == 1 && $y2 - $y1 == 1)} {
        error "$mag: the cell is empty"
    }

    # FIXED_BBOX fixes the LEF SIZE and ORIGIN; a row cell needs it.
    set bbox [property FIXED_BBOX]
    if {[llength $bbox] != 4} {
        error "$mag: no FIXED_BBOX property"
    }
    lassign $bbox bx1 by1 bx2 by2
    set scale [lindex [cif scale out] 0]
    set size [list [expr {($bx2 - $bx1) * $scale}] \
                   [expr {($by2 - $by1) * $scale}]]
    foreach {key default} {LEFclass CORE LEFsite unithd LEFsymmetry {X Y}} {
        if {[property $key] eq ""} {
            property $key $default
            note "$cell: no $key property, using \"$default\""
        }
    }

    # Ports: every index in use must have a name, and names be unique.
    set first [port first]
    set last [port last]
    if {$first < 0} {
        error "$mag: no port labels"
    }
    set ports {}
    for {set i $first} {$i <= $last} {incr i} {
        if {[catch {port $i name} name] || $name eq ""} continue
        if {$name in $ports} {
            error "$mag: port $name has two indices"
        }
        lappend ports $name
    }

    gds nodatestamp yes
    gds write $gdstmp
    if {![file isfile $gdstmp] || [file size $gdstmp] == 0} {
        error "gds write produced no $gdstmp"
    }
    fix_gds $gdstmp $cell

    lef write $leftmp
    if {![file isfile $leftmp] || [file size $leftmp] == 0} {
        error "lef write produced no $leftmp"
    }
    check_lef $leftmp $cell $ports $size

    file rename -force -- $gdstmp $gds
    file rename -force -- $leftmp $lef
    set tmpfiles {}
    note "$cell: wrote $gds and $lef ([llength $ports] pins: $ports)"
}

if {[catch {gorvel_stream::run} msg]} {
    gorvel_stream::fail $msg
}
exit 0
