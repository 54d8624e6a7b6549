# ==========================================================================
# Makefile    TUMOL cell library
# ==========================================================================

SYSTEM_PYTHON ?= python3
SIGNOFF       ?= signoff
CELLS         ?=
JOBS          ?= 0

VENV   := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all layout extract lib verilog views netlist equiv bench-block block timing test unit recheck signoff clean

all: layout lib verilog block

# --------------------------------------------------------------------------
# Python environment
# --------------------------------------------------------------------------

# A copy of requirements.txt in the venv decides whether it is current, so
# a copied tree with fresh timestamps keeps its venv.
$(VENV)/ready: requirements.txt
	@if [ -x $(PYTHON) ] && cmp -s requirements.txt $(VENV)/requirements.txt; then \
	    touch $@; \
	else \
	    echo "make: creating $(VENV) from requirements.txt"; \
	    rm -rf $(VENV); \
	    $(SYSTEM_PYTHON) -m venv $(VENV) \
	    && $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt \
	    && cp requirements.txt $(VENV)/requirements.txt \
	    && touch $@; \
	fi

# --------------------------------------------------------------------------
# Library
# --------------------------------------------------------------------------

layout: $(VENV)/ready
	$(PYTHON) -m tumol.build $(CELLS)

LIBRARY := $(shell $(SYSTEM_PYTHON) -c "import sys; sys.path.insert(0, '.'); \
	from tumol.cells import ORDER_ONE; print(' '.join(ORDER_ONE))")

extract: layout
	mkdir -p build/extracted
	printf '%s\n' $(or $(CELLS),$(LIBRARY)) | xargs -P 2 -I CELL \
	    sh -c '$(SIGNOFF) extract signoff/tumol.toml CELL > build/extracted/CELL.log 2>&1 \
	           || { cat build/extracted/CELL.log; exit 1; }'

lib: extract
	$(PYTHON) -m tumol.characterise --jobs $(JOBS) $(CELLS)

verilog: lib
	$(PYTHON) -m tumol.verilog build/lib/tumol_typ_1p20V_25C.lib build/verilog/tumol.v $(CELLS)

# Run before committing: committed views are held to build/ by signoff.
views: layout lib verilog
	mkdir -p lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/tumol.v verilog/
	$(PYTHON) -m tumol.datasheet --lib-dir lib --out doc/characterisation.rst

# --------------------------------------------------------------------------
# Block
# --------------------------------------------------------------------------

YOSYS        ?= yosys
OPENROAD     ?= openroad
FLOW_CORES   ?= $(shell nproc)
BLOCK_BUILD  := block/build
FLOW_WORK    ?= $(BLOCK_BUILD)/flow
FLOW_RESULTS  = $(FLOW_WORK)/results/ihp-sg13g2/wakeup_match/base

netlist: $(VENV)/ready
	$(PYTHON) block/generate.py --out $(BLOCK_BUILD)/wakeup_match.v

equiv: netlist
	NETLIST=$(BLOCK_BUILD)/wakeup_match.v $(YOSYS) -q -c block/equiv.tcl

bench-block: netlist
	bash block/tb/run.sh $(BLOCK_BUILD)/wakeup_match.v

# A fresh flow folder each time, so that no stale result is signed off.
block: layout netlist
	@test -f "$(FLOW_HOME)/Makefile" || { echo "make: FLOW_HOME does not hold OpenROAD-flow-scripts"; exit 1; }
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	$(MAKE) -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	    NUM_CORES=$(FLOW_CORES) > $(FLOW_WORK)/flow.log 2>&1 \
	    || { tail -40 $(FLOW_WORK)/flow.log; exit 1; }
	ODB=$(FLOW_RESULTS)/6_final.odb $(OPENROAD) -exit -no_splash block/antenna.tcl > $(FLOW_WORK)/antenna.log 2>&1 \
	    || { cat $(FLOW_WORK)/antenna.log; exit 1; }
	tail -1 $(FLOW_WORK)/antenna.log
	$(PYTHON) block/generate.py --check $(FLOW_RESULTS)/6_final.v
	NETLIST=$(FLOW_RESULTS)/6_final.v $(YOSYS) -q -c block/equiv.tcl

# Static mode at both corners, with parasitics extracted from the routed block
timing: block
	for corner in typ_1p20V_25C slow_1p08V_125C; do \
	    CORNER=$$corner ODB=$(FLOW_RESULTS)/6_final.odb $(OPENROAD) -exit -no_splash block/sta.tcl \
	        > $(BLOCK_BUILD)/sta_$$corner.log 2>&1 \
	        || { tail -20 $(BLOCK_BUILD)/sta_$$corner.log; exit 1; }; \
	done
	$(PYTHON) block/timing.py

# --------------------------------------------------------------------------
# Tests
# --------------------------------------------------------------------------

unit: $(VENV)/ready
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

recheck: lib
	$(PYTHON) -m tumol.characterise.recheck --lib-dir lib

signoff: layout lib verilog block
	$(SIGNOFF) run signoff/tumol.toml

test: unit equiv bench-block timing recheck signoff

clean:
	rm -rf build
