# ----------------------------------------------------------------------------
# Makefile  tools, cell views and checks of the Gorvel library
# ----------------------------------------------------------------------------
CELLS      := gorvel__dfxtp_1
PYTHON311  ?= python3.11
Z3_VERSION := 4.13.3.0
JOBS       ?= $(shell nproc)

BUILD  := build
VENV   := $(BUILD)/venv
Z3_DIR := $(VENV)/lib/python3.11/site-packages/z3
CMAKE  := $(BUILD)/cmake
PLACE  := $(CMAKE)/gorvel_place

MAGS := $(CELLS:%=$(BUILD)/mag/%.mag)
GDS  := $(CELLS:%=$(BUILD)/gds/%.gds)
LEFS := $(CELLS:%=$(BUILD)/lef/%.lef)

.PHONY: all tools layouts views check test signoff pending clean
.DELETE_ON_ERROR:

all: layouts

# z3 headers and library from the z3-solver wheel
$(Z3_DIR)/include/z3++.h:
	$(PYTHON311) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check z3-solver==$(Z3_VERSION)
	test -f $@

# A copied build folder keeps the cache of its first source tree, so a stale one is dropped.
tools: $(Z3_DIR)/include/z3++.h
	@if [ -f $(CMAKE)/CMakeCache.txt ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $(CMAKE)/CMakeCache.txt; then \
	  echo "dropping $(CMAKE), configured for another tree"; rm -rf $(CMAKE); fi
	cmake -S . -B $(CMAKE) -DCMAKE_BUILD_TYPE=Release -DZ3_ROOT=$(CURDIR)/$(Z3_DIR) > /dev/null
	cmake --build $(CMAKE) -j $(JOBS)

layouts: tools
	$(MAKE) --no-print-directory $(MAGS) $(GDS) $(LEFS)

$(BUILD)/mag/%.mag: cells/%.cdl $(PLACE)
	@mkdir -p $(BUILD)/mag $(BUILD)/place
	$(PLACE) --cdl $< --cell $* --mag $@ --json $(BUILD)/place/$*.json

$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef: $(BUILD)/mag/%.mag scripts/stream.tcl
	@mkdir -p $(BUILD)/gds $(BUILD)/lef
	scripts/stream.sh $* $(BUILD)/mag $(BUILD)/gds/$*.gds $(BUILD)/lef/$*.lef > $(BUILD)/gds/$*.stream.log

# committed copies of the built views
views: layouts
	cp $(MAGS) views/mag/
	cp $(LEFS) views/lef/

test: tools
	cd $(CMAKE) && ctest --output-on-failure -j $(JOBS)

signoff: layouts
	signoff run signoff/gorvel.toml

pending:
	@echo "signoff/pending:"; sed -n '/^[^#]/p' signoff/pending

check: layouts
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory pending
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf $(BUILD)
