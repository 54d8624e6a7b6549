# ==========================================================================
# Makefile    TUMOL cell library
# ==========================================================================

SYSTEM_PYTHON ?= python3
SIGNOFF       ?= signoff
CELLS         ?=
JOBS          ?= 0

VENV   := build/venv
PYTHON := $(VENV)/bin/python

LIBRARY := $(shell $(SYSTEM_PYTHON) -c "import sys; sys.path.insert(0, '.'); \
	from tumol.cells import ORDER_ONE; print(' '.join(ORDER_ONE))")
KIT     := $(shell $(SYSTEM_PYTHON) -c "import sys; sys.path.insert(0, '.'); \
	from tumol.bench import KIT_CELLS; print(' '.join(KIT_CELLS))")
SELECTED := $(or $(CELLS),$(LIBRARY))
CORNERS  := typ_1p20V_25C slow_1p08V_125C

.PHONY: all layout extract lib verilog views benches precharge precharge-checks side-states netlist block equiv \
        bench-block timing \
        kit-block critical power study grid-plot test unit signoff hand-checks clean

# A recipe that fails leaves no target behind to pass for current.
.DELETE_ON_ERROR:

all: layout extract lib verilog precharge block

# --------------------------------------------------------------------------
# Python environment
# --------------------------------------------------------------------------

# A copy of requirements.txt in the venv decides whether it is current, so
# a copied tree with fresh timestamps keeps its venv. Built files depend on
# requirements.txt itself, since only a change there gives other packages.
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

GENERATOR     := $(filter-out tumol/datasheet.py tumol/liberty.py tumol/verilog.py,$(wildcard tumol/*.py))
# The load sweeps, their plot and the side-state check read the characteriser
# but write no view.
CHARACTERISER := $(filter-out tumol/characterise/precharge% tumol/characterise/sweep.py \
                     tumol/characterise/gridplot.py tumol/characterise/side_check.py,\
                     $(wildcard tumol/characterise/*.py)) \
                 tumol/__init__.py tumol/cells.py

GDS       := $(LIBRARY:%=build/gds/%.gds)
LEF       := $(LIBRARY:%=build/lef/%.lef)
EXTRACTED := $(LIBRARY:%=build/extracted/%.spice)
KIT_EXTRACTED := $(KIT:%=build/extracted/%.spice)
LIBERTY   := $(CORNERS:%=build/lib/tumol_%.lib)
VERILOG   := build/verilog/tumol.v

# One run draws both views of a cell.
build/gds/%.gds build/lef/%.lef: cells/%.spice $(GENERATOR) requirements.txt | $(VENV)/ready
	$(PYTHON) -m tumol.build $*

build/extracted/%.spice: build/gds/%.gds cells/%.spice signoff/tumol.toml signoff/tumol.limits.toml
	@mkdir -p $(@D)
	$(SIGNOFF) extract signoff/tumol.toml $* > build/extracted/$*.log 2>&1 \
	    || { cat build/extracted/$*.log; exit 1; }

# The benches' kit cells, from the kit's own layout
build/extracted/sg13g2_%.spice: signoff/tumol.toml signoff/tumol.limits.toml
	@mkdir -p $(@D)
	$(SIGNOFF) extract signoff/tumol.toml sg13g2_$* > build/extracted/sg13g2_$*.log 2>&1 \
	    || { cat build/extracted/sg13g2_$*.log; exit 1; }

# The characteriser reads each cell's width from its LEF.
$(LIBERTY) &: $(EXTRACTED) $(LEF) $(CHARACTERISER) signoff/tumol.limits.toml requirements.txt | $(VENV)/ready
	$(PYTHON) -m tumol.characterise --jobs $(JOBS)

$(VERILOG): build/lib/tumol_typ_1p20V_25C.lib tumol/verilog.py tumol/liberty.py tumol/cells.py | $(VENV)/ready
	$(PYTHON) -m tumol.verilog $< $@

layout: $(SELECTED:%=build/gds/%.gds) $(SELECTED:%=build/lef/%.lef)
extract: $(SELECTED:%=build/extracted/%.spice) $(KIT_EXTRACTED)
lib: $(LIBERTY)
verilog: $(VERILOG)

# Every side state of every arc at four table points against the committed tables
side-states: $(EXTRACTED) | $(VENV)/ready
	$(PYTHON) -m tumol.characterise.side_check --jobs $(JOBS)

# Run before committing: committed views are held to build/ by signoff.
views: layout lib verilog
	mkdir -p lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/tumol.v verilog/
	$(PYTHON) -m tumol.datasheet --lib-dir lib --out doc/characterisation.rst

# --------------------------------------------------------------------------
# Precharge arcs of dynamic mode, one run for each corner
# --------------------------------------------------------------------------

PRECHARGE := $(CORNERS:%=build/dynamic/tumol_precharge_%.lib)

build/dynamic/tumol_precharge_%.lib build/dynamic/precharge_%.json: $(EXTRACTED) lib/tumol_%.lib $(CHARACTERISER) \
        tumol/characterise/precharge.py tumol/liberty.py signoff/tumol.limits.toml requirements.txt | $(VENV)/ready
	$(PYTHON) -m tumol.characterise.precharge --corner $* --jobs $(JOBS)

precharge: $(PRECHARGE)

# A kit-driven stage for each cell against the tables
precharge-checks: $(PRECHARGE) build/extracted/sg13g2_buf_1.spice build/extracted/sg13g2_inv_1.spice | $(VENV)/ready
	$(PYTHON) -m tumol.characterise.precharge_check

# --------------------------------------------------------------------------
# Bench decks, generated and committed for signoff
# --------------------------------------------------------------------------

# signoff runs the committed copies
BENCH_DECKS   := benches/versus_kit.sp benches/chain20.sp
BENCH_SOURCES := tumol/bench/__init__.py tumol/bench/common.py tumol/cells.py \
                 tumol/characterise/logic.py tumol/characterise/measure.py

benches/%.sp: tumol/bench/%.py $(BENCH_SOURCES) | $(VENV)/ready
	@mkdir -p $(@D)
	$(PYTHON) -m tumol.bench.$* deck > $@

benches: $(BENCH_DECKS)

# --------------------------------------------------------------------------
# Block
# --------------------------------------------------------------------------

YOSYS        ?= yosys
OPENROAD     ?= openroad
FLOW_CORES   ?= $(shell nproc)
BLOCK_BUILD  := block/build
FLOW_WORK    ?= $(BLOCK_BUILD)/flow
FLOW_RESULTS  = $(FLOW_WORK)/results/ihp-sg13g2/wakeup_match/base

NETLIST := $(BLOCK_BUILD)/wakeup_match.v
ROUTED  := $(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/6_final.gds $(FLOW_RESULTS)/6_final.v
CHECKED := $(BLOCK_BUILD)/routed_checks.log
SETUP   := block/config.mk block/constraint.sdc block/make_tracks.tcl block/fastroute.tcl \
           block/keep_buffers.tcl

# The flow places the committed LEF and Liberty and merges the built GDS.
VIEWS := $(wildcard lef/*.lef) $(wildcard lib/*.lib) $(GDS)

$(NETLIST): block/generate.py tumol/liberty.py lib/tumol_typ_1p20V_25C.lib requirements.txt | $(VENV)/ready
	$(PYTHON) block/generate.py --out $@

# A fresh flow folder each time, so that no stale result is signed off.
# The flow runs its steps in order and threads them by NUM_CORES; under a
# parallel make its floorplan rules race, hence -j1.
$(ROUTED) &: $(NETLIST) $(SETUP) $(VIEWS)
	@test -f "$(FLOW_HOME)/Makefile" || { echo "make: FLOW_HOME does not hold OpenROAD-flow-scripts"; exit 1; }
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	$(MAKE) -j1 -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	    NUM_CORES=$(FLOW_CORES) > $(FLOW_WORK)/flow.log 2>&1 \
	    || { tail -40 $(FLOW_WORK)/flow.log; exit 1; }

# Antenna check, DML structure and static-mode proof of the routed netlist
$(CHECKED): $(ROUTED) block/antenna.tcl block/generate.py block/equiv.tcl block/rtl/wakeup_match.v
	ODB=$(FLOW_RESULTS)/6_final.odb $(OPENROAD) -exit -no_splash block/antenna.tcl > $@.tmp 2>&1 \
	    || { cat $@.tmp; exit 1; }
	tail -1 $@.tmp
	$(PYTHON) block/generate.py --check $(FLOW_RESULTS)/6_final.v >> $@.tmp 2>&1 \
	    || { tail -20 $@.tmp; exit 1; }
	NETLIST=$(FLOW_RESULTS)/6_final.v $(YOSYS) -q -c block/equiv.tcl >> $@.tmp 2>&1 \
	    || { tail -20 $@.tmp; exit 1; }
	mv $@.tmp $@

netlist: $(NETLIST)
block: $(CHECKED)

equiv: $(NETLIST)
	NETLIST=$(NETLIST) $(YOSYS) -q -c block/equiv.tcl

bench-block: $(NETLIST)
	bash block/tb/run.sh $(NETLIST)

# Both modes at both corners, with parasitics extracted from the routed
# block. Dynamic mode is timed per phase, and its precharge phase once more
# with the static Liberty as the slow-edge bound.
STA = ODB=$(FLOW_RESULTS)/6_final.odb $(OPENROAD) -exit -no_splash

timing: $(CHECKED) $(PRECHARGE) block/common.tcl block/sta.tcl block/dynamic.tcl block/dynamic.sdc
	for corner in $(CORNERS); do \
	    CORNER=$$corner $(STA) block/sta.tcl > $(BLOCK_BUILD)/sta_$$corner.log 2>&1 \
	        || { tail -20 $(BLOCK_BUILD)/sta_$$corner.log; exit 1; }; \
	    for phase in evaluate precharge; do \
	        CORNER=$$corner PHASE=$$phase $(STA) block/dynamic.tcl > $(BLOCK_BUILD)/dynamic_$${phase}_$$corner.log 2>&1 \
	            || { tail -20 $(BLOCK_BUILD)/dynamic_$${phase}_$$corner.log; exit 1; }; \
	    done; \
	    CORNER=$$corner PHASE=precharge LIB=lib/tumol_$$corner.lib OUT=$(BLOCK_BUILD)/dynamic_bound_$$corner.rpt \
	        $(STA) block/dynamic.tcl > $(BLOCK_BUILD)/dynamic_bound_$$corner.log 2>&1 \
	        || { tail -20 $(BLOCK_BUILD)/dynamic_bound_$$corner.log; exit 1; }; \
	done
	$(PYTHON) block/timing.py
	$(PYTHON) block/phases.py
	$(PYTHON) block/census.py $(BLOCK_BUILD)

# Decks of the routed block's critical paths, run by signoff as the bench
# critical. The kit cells on them are extracted first.
critical: timing block/critical.py
	cells=$$($(PYTHON) block/critical.py cells) || exit 1; \
	    $(MAKE) --no-print-directory $$(for cell in $$cells; do echo build/extracted/$$cell.spice; done)
	$(PYTHON) block/critical.py deck

# --------------------------------------------------------------------------
# Kit-only reference block
# --------------------------------------------------------------------------

# The RTL synthesised from kit cells by the flow, with the DML block's floor
# plan and flow settings, timed by the same script.
KIT_BUILD   := $(BLOCK_BUILD)/kit
KIT_FLOW    := $(KIT_BUILD)/flow
KIT_RESULTS := $(KIT_FLOW)/results/ihp-sg13g2/wakeup_match/base
KIT_ROUTED  := $(KIT_RESULTS)/6_final.odb $(KIT_RESULTS)/6_final.v
KIT_SETUP   := block/kit/config.mk block/kit/constraint.sdc block/make_tracks.tcl block/fastroute.tcl \
               block/rtl/wakeup_match.v
KIT_STA     := $(CORNERS:%=$(KIT_BUILD)/sta_%.rpt)
KIT_CENSUS  := $(KIT_BUILD)/census.json

$(KIT_ROUTED) &: $(KIT_SETUP)
	@test -f "$(FLOW_HOME)/Makefile" || { echo "make: FLOW_HOME does not hold OpenROAD-flow-scripts"; exit 1; }
	rm -rf $(KIT_FLOW)
	mkdir -p $(KIT_FLOW)
	$(MAKE) -j1 -C $(KIT_FLOW) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/kit/config.mk \
	    NUM_CORES=$(FLOW_CORES) > $(KIT_FLOW)/flow.log 2>&1 \
	    || { tail -40 $(KIT_FLOW)/flow.log; exit 1; }

$(KIT_BUILD)/sta_%.rpt $(KIT_BUILD)/wakeup_match_%.spef: $(KIT_RESULTS)/6_final.odb block/kit/constraint.sdc \
        block/common.tcl block/sta.tcl
	CORNER=$* ODB=$(KIT_RESULTS)/6_final.odb SDC=block/kit/constraint.sdc \
	    SPEF=$(KIT_BUILD)/wakeup_match_$*.spef OUT=$(KIT_BUILD)/sta_$*.rpt \
	    $(OPENROAD) -exit -no_splash block/sta.tcl > $(KIT_BUILD)/sta_$*.log 2>&1 \
	    || { tail -20 $(KIT_BUILD)/sta_$*.log; exit 1; }

$(KIT_CENSUS): $(KIT_ROUTED) $(KIT_STA) block/census.py block/timing.py tumol/liberty.py requirements.txt \
        | $(VENV)/ready
	$(PYTHON) block/census.py $(KIT_BUILD)

kit-block: $(KIT_CENSUS)

# --------------------------------------------------------------------------
# Block power from simulated activity
# --------------------------------------------------------------------------

# Each block runs the testbench's vectors and is read by OpenSTA at typ with
# its own SDC and SPEF. The DML outputs of dynamic mode take the activity that
# block/power.py derives from the static run.
POWER_BUILD  := $(BLOCK_BUILD)/power
POWER_CORNER := typ_1p20V_25C
TESTBENCH    := block/tb/tb_wakeup_match.v block/tb/run.sh block/rtl/wakeup_match.v verilog/tumol.v
POWER_TCL    := block/power.tcl block/common.tcl lib/tumol_$(POWER_CORNER).lib
POWER_PYTHON := block/power.py block/phases.py block/timing.py block/generate.py tumol/liberty.py \
                tumol/cells.py $(CHARACTERISER) tumol/characterise/precharge.py requirements.txt
DML_SPEF     := $(BLOCK_BUILD)/wakeup_match_$(POWER_CORNER).spef
KIT_SPEF     := $(KIT_BUILD)/wakeup_match_$(POWER_CORNER).spef
POWER_RUN     = CORNER=$(POWER_CORNER) $(OPENROAD) -exit -no_splash block/power.tcl

# Written by the recipe of timing
$(DML_SPEF) $(BLOCK_BUILD)/dynamic_precharge_$(POWER_CORNER).rpt $(BLOCK_BUILD)/timing.json \
        $(BLOCK_BUILD)/dynamic.json $(BLOCK_BUILD)/census.json:
	@echo "make: $@ is missing, run make timing first"; exit 1

$(POWER_BUILD)/dml_static.vcd: $(FLOW_RESULTS)/6_final.v $(TESTBENCH)
	@mkdir -p $(@D)
	bash block/tb/run.sh $< +vcd=$@ > $(POWER_BUILD)/dml_static_vcd.log 2>&1 \
	    || { tail -20 $(POWER_BUILD)/dml_static_vcd.log; exit 1; }

# fast is asserted during reset with clk low
$(POWER_BUILD)/dml_dynamic.vcd: $(FLOW_RESULTS)/6_final.v $(TESTBENCH)
	@mkdir -p $(@D)
	bash block/tb/run.sh $< +vcd=$@ +dynamic > $(POWER_BUILD)/dml_dynamic_vcd.log 2>&1 \
	    || { tail -20 $(POWER_BUILD)/dml_dynamic_vcd.log; exit 1; }

$(POWER_BUILD)/kit.vcd: $(KIT_RESULTS)/6_final.v $(TESTBENCH)
	@mkdir -p $(@D)
	bash block/tb/run.sh $< +vcd=$@ > $(POWER_BUILD)/kit_vcd.log 2>&1 \
	    || { tail -20 $(POWER_BUILD)/kit_vcd.log; exit 1; }

$(POWER_BUILD)/dml_dynamic_activity.txt: $(POWER_BUILD)/dml_static.vcd $(POWER_BUILD)/dml_dynamic.vcd \
        $(FLOW_RESULTS)/6_final.v $(POWER_PYTHON) | $(VENV)/ready
	$(PYTHON) block/power.py activity --out $@

$(POWER_BUILD)/dml_static.rpt: $(POWER_BUILD)/dml_static.vcd $(FLOW_RESULTS)/6_final.odb $(DML_SPEF) \
        block/constraint.sdc $(POWER_TCL)
	MODE=static VCD=$< OUT=$@ $(POWER_RUN) > $(@:.rpt=.log) 2>&1 || { tail -20 $(@:.rpt=.log); exit 1; }

$(POWER_BUILD)/dml_dynamic.rpt: $(POWER_BUILD)/dml_dynamic.vcd $(POWER_BUILD)/dml_dynamic_activity.txt \
        $(FLOW_RESULTS)/6_final.odb $(DML_SPEF) block/constraint.sdc $(POWER_TCL)
	MODE=dynamic VCD=$< ACTIVITY=$(POWER_BUILD)/dml_dynamic_activity.txt OUT=$@ $(POWER_RUN) \
	    > $(@:.rpt=.log) 2>&1 || { tail -20 $(@:.rpt=.log); exit 1; }

$(POWER_BUILD)/kit.rpt: $(POWER_BUILD)/kit.vcd $(KIT_RESULTS)/6_final.odb $(KIT_SPEF) block/kit/constraint.sdc \
        $(POWER_TCL)
	MODE=static VCD=$< ODB=$(KIT_RESULTS)/6_final.odb SDC=block/kit/constraint.sdc SPEF=$(KIT_SPEF) OUT=$@ \
	    $(POWER_RUN) > $(@:.rpt=.log) 2>&1 || { tail -20 $(@:.rpt=.log); exit 1; }

# Contention currents come from ngspice on the extracted cells.
$(BLOCK_BUILD)/power.json: $(POWER_BUILD)/dml_static.rpt $(POWER_BUILD)/dml_dynamic.rpt $(POWER_BUILD)/kit.rpt \
        $(BLOCK_BUILD)/dynamic_precharge_$(POWER_CORNER).rpt build/dynamic/precharge_$(POWER_CORNER).json \
        $(EXTRACTED) signoff/tumol.limits.toml $(POWER_PYTHON) | $(VENV)/ready
	$(PYTHON) block/power.py figures --json $@

$(BLOCK_BUILD)/compare.json: $(BLOCK_BUILD)/power.json $(BLOCK_BUILD)/timing.json $(BLOCK_BUILD)/dynamic.json \
        $(BLOCK_BUILD)/census.json $(KIT_CENSUS) signoff/pending block/compare.py | $(VENV)/ready
	$(PYTHON) block/compare.py --json $@

# Timing first, so that power and the comparison read the reports of the routed block
power: timing $(BLOCK_BUILD)/compare.json

# --------------------------------------------------------------------------
# Sizing study of the evaluation network, outside CI
# --------------------------------------------------------------------------

# Every width is drawn and extracted in build/study/points/, and each stage
# drives the loads of the routed block, so the block's timing comes first.
# The plots need matplotlib, which the rest of the build does not, so the
# study has an environment of its own.
STUDY_VENV   := build/venv-study
STUDY_PYTHON := $(STUDY_VENV)/bin/python

$(STUDY_VENV)/ready: requirements.txt requirements-study.txt
	@if [ -x $(STUDY_PYTHON) ] && cmp -s requirements-study.txt $(STUDY_VENV)/requirements-study.txt \
	        && cmp -s requirements.txt $(STUDY_VENV)/requirements.txt; then \
	    touch $@; \
	else \
	    echo "make: creating $(STUDY_VENV) from requirements-study.txt"; \
	    rm -rf $(STUDY_VENV); \
	    $(SYSTEM_PYTHON) -m venv $(STUDY_VENV) \
	    && $(STUDY_PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-study.txt \
	    && cp requirements.txt requirements-study.txt $(STUDY_VENV)/ \
	    && touch $@; \
	fi

study: extract timing | $(STUDY_VENV)/ready
	$(STUDY_PYTHON) -m tumol.study --jobs $(JOBS) --json build/study/study.json
	$(STUDY_PYTHON) -m tumol.study.report --json build/study/study.json --out doc/study.rst --plots doc/study

# --------------------------------------------------------------------------
# Load grid against ngspice, outside CI
# --------------------------------------------------------------------------

# Two arcs swept finely in load and compared with the committed Liberty and
# with that of the kit's grid, the last commit before the grid rule.
GRID_BUILD  := build/grid
KIT_GRID    := 2896efb
GRID_ARCS   := tumol_aoi21b_1:B1:rise tumol_aoi21a_1:B1:rise
GRID_SLEWS  := 0.0966 0.6408 1.263

grid-plot: extract | $(STUDY_VENV)/ready
	@mkdir -p $(GRID_BUILD)
	for corner in $(CORNERS); do \
	    git show $(KIT_GRID):lib/tumol_$$corner.lib > $(GRID_BUILD)/kit_grid_$$corner.lib || exit 1; \
	done
	$(STUDY_PYTHON) -m tumol.characterise.sweep $(GRID_ARCS) $(GRID_SLEWS:%=--slew %) --point 0.0093 \
	    --jobs $(JOBS) --json $(GRID_BUILD)/plot.json
	$(STUDY_PYTHON) -m tumol.characterise.gridplot --sweep $(GRID_BUILD)/plot.json \
	    --old $(CORNERS:%=$(GRID_BUILD)/kit_grid_%.lib) --new $(CORNERS:%=lib/tumol_%.lib) --out doc/grid

# --------------------------------------------------------------------------
# Tests
# --------------------------------------------------------------------------

unit: $(VENV)/ready
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# The bench critical reads the decks of the routed block
signoff: all critical
	$(SIGNOFF) run signoff/tumol.toml

# Bench figures of the sign-off run against hand sums and OpenSTA
hand-checks: extract | $(VENV)/ready
	$(PYTHON) -m tumol.bench.hand --runs build/signoff/tumol/spec

# The build and the block's timing come first, so that the unit tests find a
# current library and the block's reports and parasitics. The hand checks
# read the benches' runs that signoff leaves behind.
test: all timing unit equiv bench-block precharge-checks side-states kit-block critical power signoff
	$(MAKE) hand-checks

clean:
	rm -rf build $(BLOCK_BUILD)
