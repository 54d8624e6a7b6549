# ==========================================================================
# Makefile    TUMOL cell library
# ==========================================================================

PYTHON ?= python3
SIGNOFF ?= signoff
CELLS ?=

.PHONY: all layout test unit signoff clean

all: layout

layout:
	$(PYTHON) -m tumol.build $(CELLS)

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: layout
	$(SIGNOFF) run signoff/tumol.toml

test: unit signoff

clean:
	rm -rf build
