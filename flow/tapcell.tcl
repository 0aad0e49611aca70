# ----------------------------------------------------------------------------
# tapcell.tcl  a tap in every unithd row, the taps of all rows in the same columns
# ----------------------------------------------------------------------------
# The stock sky130hd script staggers the taps of alternate rows, which leaves 13.34 um
# for a double-height cell. Here every row has its taps at the same x, 65 sites
# (29.90 um) apart from the core's left edge, so that two 32-site banks fill each
# 29.44 um gap and no point of a cell is more than 15 um from a tap.
set tapPitchSites 65
set block  [ord::get_db_block]
set master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
if {$master eq "NULL"} { error "tapcell.tcl: no master $::env(TAP_CELL_NAME)" }

set taps 0
set left ""
foreach row [$block getRows] {
    set site [$row getSite]
    if {[$site getName] ne "unithd"} continue
    set box [$row getBBox]
    if {$left eq ""} { set left [$box xMin] }
    if {[$box xMin] != $left} { error "tapcell.tcl: row [$row getName] starts at [$box xMin], not at $left" }
    set step [expr {$tapPitchSites * [$site getWidth]}]
    for {set x $left} {$x + [$master getWidth] <= [$box xMax]} {incr x $step} {
        set inst [odb::dbInst_create $block $master TAP_[incr taps]]
        $inst setOrient [$row getOrient]
        $inst setLocation $x [$box yMin]
        $inst setPlacementStatus FIRM
        $inst setSourceType DIST
    }
}
if {$taps == 0} { error "tapcell.tcl: no unithd row" }
puts "tapcell.tcl: $taps taps of $::env(TAP_CELL_NAME), $tapPitchSites sites apart in every unithd row"
