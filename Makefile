# ----------------------------------------------------------------------------
# Makefile  tools, cell views and checks of the Gorvel library
# ----------------------------------------------------------------------------
# single-height cells, and double-height banks composed from slices (gorvel_place --bank)
SINGLES    := gorvel__dfxtp_1
BANKS      := gorvel__mbdfxtp2_1 gorvel__mbdfxtp4_1
CELLS      := $(SINGLES) $(BANKS)
PYTHON311  ?= python3.11
Z3_VERSION := 4.13.3.0
JOBS       ?= $(shell nproc)
FLOW_HOME  ?= /opt/orfs/flow
export FLOW_HOME

BUILD  := build
VENV   := $(BUILD)/venv
Z3_DIR := $(VENV)/lib/python3.11/site-packages/z3
CMAKE  := $(BUILD)/cmake
PLACE  := $(CMAKE)/gorvel_place

# z3's budget for one cell, the count that 30 s buys on one core (make pilot),
# and three access points on every input, the library's aim
PLACE_RLIMIT := 311000000
PLACE_ACCESS := 3
# a bank's bit slice takes its clocks as inputs, which a bank drives on met1, so two will do
PILOTS := cells/gorvel__dfxtp_1.cdl:gorvel__dfxtp_1:$(PLACE_ACCESS) tests/cases/pilot/bit_slice.cdl:bit_slice:2

PLATFORM := $(FLOW_HOME)/platforms/sky130hd
KIT_LEF  := $(PLATFORM)/lef/sky130_fd_sc_hd_merged.lef
KIT_FLOP := sky130_fd_sc_hd__dfxtp_1

MAGS := $(CELLS:%=$(BUILD)/mag/%.mag)
GDS  := $(CELLS:%=$(BUILD)/gds/%.gds)
LEFS := $(CELLS:%=$(BUILD)/lef/%.lef)

.PHONY: all configure tools place_tool bench_tools layouts sweep sweep_layouts views libviews pilot place_time access recount tour char verilog check test signoff pending clean
.DELETE_ON_ERROR:

all: tools layouts

# z3 headers and library from the z3-solver wheel
$(Z3_DIR)/include/z3++.h:
	$(PYTHON311) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check z3-solver==$(Z3_VERSION)
	test -f $@

# A copied build folder keeps the cache of its first source tree, so a stale one is dropped.
# ccache, where the machine has it, hashes paths below the tree as relative ones, so that a
# patched copy of the project (signoff's faults, the fault tests) compiles only the files its
# patch changed.
CCACHE := $(shell command -v ccache 2> /dev/null)
export CCACHE_BASEDIR := $(CURDIR)
configure: $(Z3_DIR)/include/z3++.h
	@if [ -f $(CMAKE)/CMakeCache.txt ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $(CMAKE)/CMakeCache.txt; then \
	  echo "dropping $(CMAKE), configured for another tree"; rm -rf $(CMAKE); fi
	cmake -S . -B $(CMAKE) -DCMAKE_BUILD_TYPE=Release -DZ3_ROOT=$(CURDIR)/$(Z3_DIR) \
	  $(if $(CCACHE),-DCMAKE_CXX_COMPILER_LAUNCHER=$(CCACHE)) > /dev/null

# every tool and unit test
tools: configure
	cmake --build $(CMAKE) -j $(JOBS)

# Layouts need gorvel_place only and the capture rows gorvel_capture only, so that a
# patched copy built for signoff's faults check compiles no more than its check runs
# (the whole set took 201 s on one core, gorvel_place 70 s).
place_tool: configure
	cmake --build $(CMAKE) --target gorvel_place -j $(JOBS)

bench_tools: configure
	cmake --build $(CMAKE) --target gorvel_capture -j $(JOBS)

# one cell a worker, each z3 on one thread
layouts: place_tool
	$(MAKE) --no-print-directory -j $(JOBS) $(MAGS) $(GDS) $(LEFS)

$(BUILD)/mag/%.mag: cells/%.cdl $(PLACE) Makefile
	@mkdir -p $(BUILD)/mag $(BUILD)/place
	$(PLACE) --cdl $< --cell $* --mag $@ --json $(BUILD)/place/$*.json \
	  --rlimit $(PLACE_RLIMIT) --access $(PLACE_ACCESS) $(if $(filter $*,$(BANKS)),--bank)

$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef: $(BUILD)/mag/%.mag scripts/stream.tcl
	@mkdir -p $(BUILD)/gds $(BUILD)/lef
	scripts/stream.sh $* $(BUILD)/mag $(BUILD)/gds/$*.gds $(BUILD)/lef/$*.lef > $(BUILD)/gds/$*.stream.log

# committed copies of the built views
views: layouts
	cp $(MAGS) views/mag/
	cp $(LEFS) views/lef/

# placement cost: the pilot prices 30 s in rlimit counts, place_time keeps every cell's
pilot: tools
	scripts/place_pilot.sh $(PLACE) $(BUILD)/pilot $(PILOTS)

place_time: layouts
	scripts/place_time.sh reports/place_time.csv $(CELLS:%=$(BUILD)/place/%.json)

# pin access in OpenROAD; the kit flop's counts alone in R0 are the outside reference
COUNT_ACCESS = tclsh scripts/access/count.tcl --platform $(PLATFORM) --kit-lef $(KIT_LEF) --jobs $(JOBS) \
  --site-lef views/lef/gorvel_site.lef \
  $(foreach cell,$(CELLS),--cell $(cell) --lef $(BUILD)/lef/$(cell).lef --json $(BUILD)/place/$(cell).json --func cells/$(cell).func) \
  --cell $(KIT_FLOP) --lef $(KIT_LEF) --pins "CLK D Q" \
  --expect $(KIT_FLOP)/CLK/alone/R0=7 --expect $(KIT_FLOP)/D/alone/R0=5 --expect $(KIT_FLOP)/Q/alone/R0=3

access: layouts
	$(COUNT_ACCESS) --work $(BUILD)/access/table --table reports/access.csv

recount: layouts
	@start=$$(date +%s); \
	$(COUNT_ACCESS) --work $(BUILD)/access/recount --check reports/access.csv --pending signoff/pending; \
	status=$$?; echo "recount: $$(( $$(date +%s) - start )) s"; exit $$status

# characterisation: signoff's extracted netlists, one ngspice session per cell and corner,
# the kit's flop at tt as the outside reference, then one library per corner
CHAR := $(CMAKE)/gorvel_char
# the [spice] options of signoff/gorvel.toml and signoff/kitref.toml, so that the
# sessions simulate as signoff does
SPICE_OPTIONS := rshunt=1e12
LIBS := $(BUILD)/lib/gorvel__tt_025C_1v80.lib $(BUILD)/lib/gorvel__ss_100C_1v80.lib

char: tools layouts
	signoff extract signoff/gorvel.toml $(CELLS) $(KIT_FLOP) > $(BUILD)/extract.log
	SPICE_OPTIONS="$(SPICE_OPTIONS)" scripts/char.sh $(CHAR) $(JOBS) $(BUILD) $(KIT_LEF) $(KIT_FLOP) $(CELLS)

# Verilog models: bodies from the .func files, specify values from the tt library
verilog: char
	@mkdir -p $(BUILD)/verilog
	for cell in $(CELLS); do \
	  $(CMAKE)/gorvel_views --func cells/$$cell.func --lib $(BUILD)/lib/gorvel__tt_025C_1v80.lib \
	    --out $(BUILD)/verilog/$$cell.v || exit 1; done

# committed copies of the libraries and models
libviews: verilog
	@mkdir -p views/lib views/verilog
	cp $(LIBS) views/lib/
	cp $(CELLS:%=$(BUILD)/verilog/%.v) views/verilog/
	cp $(BUILD)/char/times.csv reports/char_time.csv

# the tour block: every drawn row cell placed and routed beside the kit's cells
tour: layouts
	flow/tour/run.sh $(BUILD)/tour $(JOBS)

# ctest hides the output of cases that pass, so their listed misses are printed here
test: tools
	cd $(CMAKE) && ctest --output-on-failure -j $(JOBS)
	@log=$(CMAKE)/Testing/Temporary/LastTest.log; test -f $$log || { echo "no ctest log at $$log"; exit 1; }; \
	grep -h "listed miss" $$log | grep -v " 0 listed misses" || true

# the routed check judges the tour block and the model checks the libraries, so both come first
signoff: layouts tour verilog
	signoff run signoff/gorvel.toml
	signoff run signoff/kitref.toml

pending:
	@echo "signoff/pending:"; sed -n '/^[^#]/p' signoff/pending

# clock-driver sweep, not in CI: each bank with its clock pair scaled, drawn and extracted
# through signoff/sweep.toml, then one session per bank, corner and driver
SWEEP         := $(BUILD)/sweep
SWEEP_BANKS   := gorvel__mbdfxtp4_1 gorvel__mbdfxtp2_1
SWEEP_SCALES  := 1 2 3 4 5 6 7 8 9
SWEEP_DRIVERS := sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_16
SWEEP_CELLS   := $(foreach bank,$(SWEEP_BANKS),$(SWEEP_SCALES:%=$(bank)_k%))
# a clock slice of many fingers takes z3 longer than the library's budget
SWEEP_RLIMIT  := 2000000000
comma := ,
empty :=
space := $(empty) $(empty)

# the variant schematics stay, because extraction reads them
.SECONDARY: $(SWEEP_CELLS:%=$(SWEEP)/cdl/%.cdl)
$(SWEEP)/cdl/%.cdl: scripts/sweep/variant.awk
	@mkdir -p $(SWEEP)/cdl
	name=$*; awk -v scale=$${name##*_k} -v name=$$name -f scripts/sweep/variant.awk cells/$${name%_k*}.cdl > $@

$(SWEEP)/mag/%.mag: $(SWEEP)/cdl/%.cdl $(PLACE)
	@mkdir -p $(SWEEP)/mag $(SWEEP)/place
	$(PLACE) --cdl $< --cell $* --mag $@ --json $(SWEEP)/place/$*.json --rlimit $(SWEEP_RLIMIT) --access $(PLACE_ACCESS) --bank \
	  > $(SWEEP)/place/$*.log 2>&1 || { tail -n 5 $(SWEEP)/place/$*.log; exit 1; }

$(SWEEP)/gds/%.gds $(SWEEP)/lef/%.lef: $(SWEEP)/mag/%.mag scripts/stream.tcl
	@mkdir -p $(SWEEP)/gds $(SWEEP)/lef
	scripts/stream.sh $* $(SWEEP)/mag $(SWEEP)/gds/$*.gds $(SWEEP)/lef/$*.lef > $(SWEEP)/gds/$*.stream.log

sweep_layouts: place_tool
	$(MAKE) --no-print-directory -j $(JOBS) $(SWEEP_CELLS:%=$(SWEEP)/gds/%.gds)

sweep: tools sweep_layouts
	signoff extract signoff/sweep.toml $(SWEEP_CELLS) $(SWEEP_DRIVERS) $(KIT_FLOP) --to $(SWEEP)/extracted --out $(SWEEP)/extract \
	  > $(SWEEP)/extract.log
	scripts/sweep/run.sh $(CMAKE)/gorvel_sweep $(JOBS) $(SWEEP) $(subst $(space),$(comma),$(SWEEP_SCALES)) \
	  $(subst $(space),$(comma),$(SWEEP_DRIVERS)) $(KIT_FLOP) $(SWEEP_BANKS)

check: layouts
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory pending
	$(MAKE) --no-print-directory recount
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf $(BUILD)
