# ==========================================================================
# Makefile    TUMOL cell library
# ==========================================================================

SYSTEM_PYTHON ?= python3
SIGNOFF       ?= signoff
CELLS         ?=
JOBS          ?= 0

VENV   := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all layout extract lib verilog views test unit recheck signoff clean

all: layout lib verilog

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
# Tests
# --------------------------------------------------------------------------

unit: $(VENV)/ready
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

recheck: lib
	$(PYTHON) -m tumol.characterise.recheck --lib-dir lib

signoff: layout lib verilog
	$(SIGNOFF) run signoff/tumol.toml

test: unit recheck signoff

clean:
	rm -rf build
