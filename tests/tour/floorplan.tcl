# ----------------------------------------------------------------------------
# floorplan.tcl  the tour's floorplan hooks on an empty block (run by floorplan_test.sh)
# ----------------------------------------------------------------------------
# env: HOOK_ROWS, HOOK_TAPS (scripts to source), SITE_LEF, TAP_CELL_NAME
set platform $::env(FLOW_HOME)/platforms/sky130hd
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_lef $::env(SITE_LEF)
set handle [open empty.v w]
puts $handle "module empty (); endmodule"
close $handle
read_verilog empty.v
link_design empty
initialize_floorplan -die_area {0 0 71.30 54.40} -core_area {5.52 5.44 65.78 48.96} \
    -site unithd -additional_sites gorvel_dbl
source $::env(HOOK_ROWS)
source $::env(HOOK_TAPS)

# the tap columns of each row, and their pitch
set block [ord::get_db_block]
set columns [dict create]
foreach inst [$block getInsts] {
    lassign [$inst getLocation] x y
    dict lappend columns $y $x
}
set all {}
dict for {y xs} $columns {
    set xs [lsort -integer $xs]
    if {$all eq ""} { set all $xs }
    if {$xs ne $all} { error "the row at $y has taps at $xs, another at $all" }
}
set pitches {}
foreach a [lrange $all 0 end-1] b [lrange $all 1 end] { lappend pitches [expr {$b - $a}] }
puts "floorplan: [dict size $columns] rows with taps at [join $all { }], pitches [lsort -unique $pitches]"
