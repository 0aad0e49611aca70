# ----------------------------------------------------------------------------
# pin_access.tcl  one pin's access points in OpenROAD
# ----------------------------------------------------------------------------
# Sourced by a run folder's run.tcl, which sets the array run().
source [file join [file dirname [info script]] access.tcl]

set_thread_count 1
set platform $run(platform)
set counted  $run(cell)__$run(pin)
set cell     [access::read_macro [access::slurp $run(lef)] $run(cell) $run(lef)]
set copy     [access::pin_copy $cell $run(pin) $counted]

# neighbours, each with its own pins unconnected
switch -- $run(context) {
    alone        { set neighbours {} }
    abut_self    { set neighbours [list $cell $cell] }
    abut_dfxtp_1 {
        set kit [access::read_macro [access::slurp $run(kit_lef)] sky130_fd_sc_hd__dfxtp_1 $run(kit_lef)]
        set neighbours [list $kit $kit]
    }
    default { error "unknown context $run(context)" }
}
set masters [dict create $counted $copy]
foreach neighbour $neighbours { dict set masters [dict get $neighbour name] $neighbour }
dict for {name macro} $masters { access::spill $name.lef [access::write_macro $macro] }

# netlist with only the counted pin on a net
set verilog "module access_run ();\n  wire counted;\n  $counted dut (.$run(pin)(counted));\n"
set index 0
foreach neighbour $neighbours {
    append verilog "  [dict get $neighbour name] side$index ();\n"
    incr index
}
append verilog "endmodule\n"
access::spill run.v $verilog

read_lef [file join $platform lef sky130_fd_sc_hd.tlef]
foreach extra $run(site_lefs) { read_lef $extra }
dict for {name macro} $masters { read_lef $name.lef }
read_verilog run.v
link_design access_run

# floorplan: rows alternate R0 and MX from y = 0
set rowHeight 2.72
set sitePitch 0.46
set site [dict get $copy site]
lassign [dict get $copy size] width height
set rows [expr {round($height / $rowHeight)}]
set span $width
foreach neighbour $neighbours { set span [expr {$span + [lindex [dict get $neighbour size] 0]}] }
set dieWidth  [expr {ceil(($span + 8 * $sitePitch) / $sitePitch) * $sitePitch}]
set dieHeight [expr {3 * $rows * $rowHeight}]
set floorplan [list -die_area [list 0 0 $dieWidth $dieHeight] -core_area [list 0 0 $dieWidth $dieHeight] -site unithd]
if {$site ne "unithd"} { lappend floorplan -additional_sites $site }
initialize_floorplan {*}$floorplan
source [file join $platform make_tracks.tcl]

# orientation of the row of a site that starts at y
set block [ord::get_db_block]
set units [[ord::get_db_tech] getDbUnitsPerMicron]
proc row_orientation {site y} {
    foreach row [$::block getRows] {
        if {[[$row getSite] getName] eq $site && [[$row getBBox] yMin] == round($y * $::units)} { return [$row getOrient] }
    }
    error "no $site row starts at y = $y um"
}

# the counted cell between its neighbours, clear of the die edge
switch -- $run(orientation) {
    R0      { set y [expr {2 * $rows * $rowHeight}] }
    MX      { set y [expr {$rows * $rowHeight}] }
    default { error "unknown orientation $run(orientation)" }
}
if {[row_orientation $site $y] ne $run(orientation)} { error "the $site row at y = $y um is not $run(orientation)" }
set x [expr {4 * $sitePitch}]
set order {}
if {[llength $neighbours]} { lappend order side0 [lindex $neighbours 0] }
lappend order dut $copy
if {[llength $neighbours]} { lappend order side1 [lindex $neighbours 1] }
foreach {name macro} $order {
    set orientation [row_orientation [dict get $macro site] $y]
    place_inst -name $name -location [list $x $y] -orientation $orientation -status FIRM
    set x [expr {$x + [lindex [dict get $macro size] 0]}]
}
check_placement

# abutment, in database units
set previous ""
foreach {name macro} $order {
    set box [[$block findInst $name] getBBox]
    if {$previous ne "" && [$previous xMax] != [$box xMin]} { error "$name does not abut its left neighbour" }
    set previous $box
}

set_routing_layers -signal met1-met5
pin_access

# valid access points of the counted pin, in the cell's own R0 frame
set cellHeight [expr {round($height * $units)}]
foreach point [$block getAccessPoints] {
    set mterm [[$point getMPin] getMTerm]
    if {[[$mterm getMaster] getName] ne $counted || [$mterm getName] ne $run(pin)} continue
    lassign [$point getPoint] px py
    if {$run(orientation) eq "MX"} { set py [expr {$cellHeight - $py}] }
    puts [format "gorvel access point %s %.3f %.3f" [[$point getLayer] getName] \
              [expr {double($px) / $units}] [expr {double($py) / $units}]]
}
