# ==============================================================================
# Makefile  -  builds and checks of the kemram macro
# ==============================================================================

PYTHON ?= python3

.PHONY: all cosim netlists benches tables test typical rules clean

all: cosim

# ------------------------------------------------------------------------------
# Controller library for d_cosim
# ------------------------------------------------------------------------------

cosim: build/cosim/kemram_ctrl_cosim.so

build/cosim/kemram_ctrl_cosim.so: rtl/kemram_ctrl.sv rtl/kemram_ctrl_cosim.sv rtl/build_cosim.sh
	rtl/build_cosim.sh $@

# ------------------------------------------------------------------------------
# Generated netlists, benches and tables (committed with their generators)
# ------------------------------------------------------------------------------

netlists:
	$(PYTHON) -m kemram.netlists

benches:
	$(PYTHON) -m kemram.benches

tables:
	$(PYTHON) -m kemram.tables build/tables
	cp build/tables/*.csv doc/tables/

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

typical: cosim
	signoff sim signoff/kemram.toml macro_rw --corner tt

test: cosim
	$(PYTHON) -m pytest -q tests
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    signoff run $$config || exit 1; \
	done

rules:
	$(PYTHON) -m kemram.rules build/layout/column_core.gds column_core

clean:
	rm -rf build
