# ----------------------------------------------------------------------------
# config.mk  the tour block in OpenROAD-flow-scripts, sky130hd
# ----------------------------------------------------------------------------
# Run through `make tour`, which sets GORVEL_ROOT and a work folder under build/.
export DESIGN_NAME     = tour
export DESIGN_NICKNAME = tour
export PLATFORM        = sky130hd

export VERILOG_FILES = $(GORVEL_ROOT)/rtl/tour.v
export SDC_FILE      = $(GORVEL_ROOT)/flow/tour/tour.sdc

# the drawn cells: the double-height site, their LEF and GDS as built
GORVEL_CELLS     = gorvel__dfxtp_1 gorvel__mbdfxtp2_1 gorvel__mbdfxtp4_1
export ADDITIONAL_LEFS  = $(GORVEL_ROOT)/views/lef/gorvel_site.lef \
                          $(foreach cell,$(GORVEL_CELLS),$(GORVEL_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS   = $(foreach cell,$(GORVEL_CELLS),$(GORVEL_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS  = $(GORVEL_ROOT)/views/lib/gorvel__tt_025C_1v80.lib
export ADDITIONAL_SITES = gorvel_dbl

# A core of 16 unithd rows, tall enough for the platform's met5 straps, and two tap gaps:
# taps at 0, 29.90 and 59.80 um from its left edge.
export DIE_AREA  = 0 0 71.30 54.40
export CORE_AREA = 5.52 5.44 65.78 48.96

export TAPCELL_TCL        = $(GORVEL_ROOT)/flow/tapcell.tcl
export POST_FLOORPLAN_TCL = $(GORVEL_ROOT)/flow/rows_unithd_first.tcl

# one seed, and the detailed router's iterations by count
export OR_SEED                     = 1
export DETAILED_ROUTE_END_ITERATION = 64
