# ----------------------------------------------------------------------------
# rows_unithd_first.tcl  the floorplan's rows again, the kit's unithd rows first
# ----------------------------------------------------------------------------
# With -additional_sites the double-height rows come first. Global placement takes
# its site from the first row and then counts every 2.72 um tap as 5.44 um tall
# (design-review finding DR16), so the rows are made again with unithd first, and
# the run stops if the order is still wrong.
set block [ord::get_db_block]
set kept {}
foreach row [$block getRows] {
    lassign [$row getOrigin] x y
    lappend kept [list [$row getName] [$row getSite] $x $y [$row getOrient] [$row getDirection] \
                      [$row getSiteCount] [$row getSpacing]]
}
if {![llength $kept]} { error "rows_unithd_first.tcl: the floorplan has no rows" }
foreach row [$block getRows] { odb::dbRow_destroy $row }

set first {}
set second {}
foreach row $kept {
    if {[[lindex $row 1] getName] eq "unithd"} { lappend first $row } else { lappend second $row }
}
if {![llength $first]} { error "rows_unithd_first.tcl: no unithd row" }
# The database hands out the freed places last-freed first and lists rows by place, so
# the rows are made in the reverse of the order wanted; the check below holds either way.
foreach row [lreverse [concat $first $second]] {
    lassign $row name site x y orient direction count spacing
    odb::dbRow_create $block $name $site $x $y $orient $direction $count $spacing
}

set rows [$block getRows]
set head [lindex $rows 0]
if {[[$head getSite] getName] ne "unithd"} {
    error "rows_unithd_first.tcl: the first row is on [[$head getSite] getName], not unithd"
}
puts "rows_unithd_first.tcl: [llength $first] unithd rows, then [llength $second] others; first row [$head getName] on site unithd"
