# ==========================================================================
# Makefile    TUMOL cell library
# ==========================================================================

SYSTEM_PYTHON ?= python3
SIGNOFF       ?= signoff
CELLS         ?=

VENV   := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all layout views test unit signoff clean

all: layout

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

# Run before committing: the committed LEF is held to build/lef/ by signoff.
views: layout
	mkdir -p lef
	cp build/lef/*.lef lef/

# --------------------------------------------------------------------------
# Tests
# --------------------------------------------------------------------------

unit: $(VENV)/ready
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: layout
	$(SIGNOFF) run signoff/tumol.toml

test: unit signoff

clean:
	rm -rf build
