# ==============================================================================
# Makefile  -  builds and checks of the kemram macro
# ==============================================================================

PYTHON ?= python3

.PHONY: all cosim netlists benches tables layout wiring test typical rules energy offset snm crossings characterise clean

all: cosim wiring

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
# Layout of the drawn column core and two abutted slices, with a picture
# ------------------------------------------------------------------------------

GDS    = build/layout/column_core.gds build/layout/slice_pair.gds
WIRING = build/extracted/column_core_corner.spice

layout: $(GDS)

$(GDS) &: layout/column_core.py
	$(PYTHON) layout/column_core.py

# Magic's extraction of the core, copied with every capacitor on the corner's
# factor for the whole-macro benches
wiring: $(WIRING)

$(WIRING): build/layout/column_core.gds kemram/wiring.py
	signoff extract signoff/column_core.toml column_core
	$(PYTHON) -m kemram.wiring build/extracted/column_core.spice $@

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

typical: cosim wiring
	signoff sim signoff/kemram.toml macro_rw --corner tt

test: cosim rules
	$(PYTHON) -m pytest -q tests
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    signoff run $$config || exit 1; \
	done

rules: $(GDS)
	$(PYTHON) -m kemram.rules build/layout/column_core.gds column_core
	$(PYTHON) -m kemram.rules build/layout/slice_pair.gds slice_pair

# ------------------------------------------------------------------------------
# Sweeps outside CI
# ------------------------------------------------------------------------------
# Each sweep keeps what signoff printed in build/sweeps/NAME.log beside its run
# folder. Two ngspice runs at a time, so the shared machine keeps its cores.

SWEEPS     = sweeps/kemram_sweeps.toml
SWEEP_OUT  = build/sweeps
SIM_CORES ?= 2
SIM        = signoff sim $(SWEEPS) -j $(SIM_CORES)
CROSSINGS  = ss_hot_low,ff_hot_low,ff_cold_high,ss_bcs,ff_wcs

# read_snm's rows pin 1.08 V and 125 C, so each crossing gets its own back
SNM_CROSSINGS = ss_hot_low:1.08:125 ff_hot_low:1.08:125 ff_cold_high:1.32:-40 ss_bcs:1.20:27 ff_wcs:1.20:27

energy: cosim
	$(PYTHON) -m kemram.energy_split
	@mkdir -p $(SWEEP_OUT)
	$(SIM) energy_split --corner tt --out $(SWEEP_OUT)/energy > $(SWEEP_OUT)/energy.log 2>&1; \
	    status=$$?; cat $(SWEEP_OUT)/energy.log; exit $$status
	$(PYTHON) -m kemram.energy_split table $(SWEEP_OUT)/energy.log doc/tables/energy_split.csv

offset:
	@mkdir -p $(SWEEP_OUT)
	$(SIM) sa_offset --corner ss_cold,ff_hot --samples 40 --out $(SWEEP_OUT)/offset_corners \
	    > $(SWEEP_OUT)/offset_corners.log 2>&1; status=$$?; cat $(SWEEP_OUT)/offset_corners.log; exit $$status
	$(SIM) sa_offset --corner tt --samples 300 --out $(SWEEP_OUT)/offset_tt > $(SWEEP_OUT)/offset_tt.log 2>&1; \
	    status=$$?; cat $(SWEEP_OUT)/offset_tt.log; exit $$status
	$(PYTHON) -m kemram.plots offset $(SWEEP_OUT)/offset_tt $(SWEEP_OUT)/offset_corners doc/offset_histogram.png

# The integrator's figures of the datasheet: setup and hold of the pins at
# ss_cold and ff_hot (about 40 minutes on four cores), the fastest dout with
# the fast controller at ff_hot, the energy of each kind of cycle, and standby
# at tt and ss_cold beside the ff_hot of CI.
characterise: cosim wiring
	@mkdir -p $(SWEEP_OUT)
	@failed=""; \
	for run in setup_hold:ss_cold,ff_hot clock_to_dout:ff_hot cycle_energy:tt,ss_cold,ff_hot standby:tt,ss_cold; do \
	    set -- $$(echo $$run | tr : ' '); \
	    echo "$(SIM) $$1 --corner $$2"; \
	    $(SIM) $$1 --corner $$2 --out $(SWEEP_OUT)/$$1 > $(SWEEP_OUT)/$$1.log 2>&1 || failed="$$failed $$1"; \
	    cat $(SWEEP_OUT)/$$1.log; \
	done; \
	test -z "$$failed" || { echo "failed:$$failed"; exit 1; }

snm:
	@mkdir -p $(SWEEP_OUT)
	$(SIM) read_snm --samples 300 --out $(SWEEP_OUT)/snm > $(SWEEP_OUT)/snm.log 2>&1; \
	    status=$$?; cat $(SWEEP_OUT)/snm.log; exit $$status

# Every bench runs at every crossing even when one fails, and the failures are
# listed at the end. signoff takes no single sample, so sa_offset and read_snm
# run two, and the others none, because any sample count also adds mismatch
# runs of the benches that have no sampled row.
crossings: cosim
	@mkdir -p $(SWEEP_OUT)
	@failed=""; \
	for bench in column_read:0 sa_offset:2 standby:0 read_access:0; do \
	    set -- $$(echo $$bench | tr : ' '); bench=$$1; \
	    echo "$(SIM) $$bench --corner $(CROSSINGS) --samples $$2"; \
	    $(SIM) $$bench --corner $(CROSSINGS) --samples $$2 --out $(SWEEP_OUT)/crossings_$$bench \
	        > $(SWEEP_OUT)/crossings_$$bench.log 2>&1 || failed="$$failed $$bench"; \
	    cat $(SWEEP_OUT)/crossings_$$bench.log; \
	done; \
	for point in $(SNM_CROSSINGS); do \
	    set -- $$(echo $$point | tr : ' '); \
	    echo "$(SIM) read_snm --corner $$1 --samples 2 --at vdd=$$2 --at temp=$$3"; \
	    $(SIM) read_snm --corner $$1 --samples 2 --at vdd=$$2 --at temp=$$3 \
	        --out $(SWEEP_OUT)/crossings_snm_$$1 > $(SWEEP_OUT)/crossings_snm_$$1.log 2>&1 \
	        || failed="$$failed read_snm@$$1"; \
	    cat $(SWEEP_OUT)/crossings_snm_$$1.log; \
	done; \
	test -z "$$failed" || { echo "failed:$$failed"; exit 1; }

clean:
	rm -rf build
