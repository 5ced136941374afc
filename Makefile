# ============================================================================
# Makefile  Pufref build targets
# ============================================================================

ROOT       := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
NGSPICE    ?= ngspice

# ----------------------------------------------------------------------------
# Controller library for d_cosim
# ----------------------------------------------------------------------------
COSIM_TOP  := pufref_tmctl_cosim
COSIM_SRC  := $(ROOT)/rtl/pufref_tmctl.sv $(ROOT)/rtl/$(COSIM_TOP).sv
COSIM_DIR  := $(ROOT)/build/cosim
COSIM_LIB  := $(COSIM_DIR)/$(COSIM_TOP).so

.PHONY: cosim

cosim: $(COSIM_LIB)

# vlnggen names its output after a .v source and leaves the name empty for
# .sv sources (.so and _obj_dir), so the library is renamed once built.
$(COSIM_LIB): $(COSIM_SRC)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- --top-module $(COSIM_TOP) $(COSIM_SRC)
	mv $(COSIM_DIR)/.so $@

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------
MAGIC      ?= magic
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_GDS   := $(ROOT)/build/layout/pufref_core.gds

.PHONY: layout lists

layout: $(CORE_GDS)

$(CORE_GDS): $(ROOT)/layout/pufref_core.tcl
	cd $(ROOT) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/pufref_core.tcl

# Every bench simulates the extracted core, whose device names follow the
# drawing, so the restore, noise and probe lists are remade from it.
CORE_NET   := build/extracted/pufref_core.spice

lists: layout
	cd $(ROOT) && signoff extract signoff/pufref_core.toml
	cd $(ROOT) && python3 bench/make_restore.py --extracted $(CORE_NET)
	cd $(ROOT) && python3 bench/make_body_noise.py --extracted $(CORE_NET)
	cd $(ROOT) && python3 bench/make_probes.py --extracted $(CORE_NET)

# ----------------------------------------------------------------------------
# Whole circuit at typical
# ----------------------------------------------------------------------------
.PHONY: sim test generated

sim: cosim lists
	signoff sim signoff/pufref.toml top --corner tt
	signoff sim signoff/pufref.toml idd --corner tt

# ----------------------------------------------------------------------------
# Generated benches and test cases
# ----------------------------------------------------------------------------
generated: lists
	python3 bench/make_tester.py
	python3 tests/cases/make_cases.py

# ----------------------------------------------------------------------------
# Model defaults from the model bench at typical
# ----------------------------------------------------------------------------
# The model bench fits the model to its own block runs, and the parameters
# of its tt run become the defaults in rtl/pufref_model_tt.svh.
MODEL_OUT  := build/model-tt
.PHONY: model-defaults

model-defaults: lists
	signoff sim signoff/pufref.toml model --corner tt --out $(MODEL_OUT)
	python3 rtl/make_model_defaults.py $(MODEL_OUT)/spec/model/tt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
# signoff exits non-zero on FAIL and ERROR, and its last line is the verdict.
test: cosim lists
	python3 -m pytest -q tests
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run signoff/pufref_core.toml
	signoff run signoff/pufref.toml

# ----------------------------------------------------------------------------
# Far mismatch seeds, outside CI
# ----------------------------------------------------------------------------
# 300 fixed seeds of the mismatch bench at tt on two cores. signoff prints
# the sigma, and the sample list names every voided sample and why. The
# target fails if there is one.
MISMATCH_OUT := build/mismatch-300
.PHONY: mismatch-300

mismatch-300:
	@mkdir -p build
	signoff sim signoff/pufref.toml mismatch --corner tt --samples 300 -j 2 \
	    --out $(MISMATCH_OUT) > $(MISMATCH_OUT).log 2>&1; status=$$?; \
	cat $(MISMATCH_OUT).log; \
	python3 measure/samples.py $(MISMATCH_OUT)/spec/mismatch vref_mv || status=1; \
	exit $$status

# ----------------------------------------------------------------------------
# Crossings, outside CI
# ----------------------------------------------------------------------------
# The shortest bench of each block at the crossings of bench/crossings.toml:
# core for the drawn core, startup and dead for the start-up, compliance for
# the cascode bias and sinks, pm and psrr for the buffer, idd for the whole
# circuit, top for the test mux and supply for the R1-side NMOS.
CROSSINGS_OUT := build/crossings
.PHONY: crossings

crossings: cosim lists
	signoff sim bench/crossings.toml core startup dead compliance pm psrr idd top supply -j 2 \
	    --out $(CROSSINGS_OUT) > $(CROSSINGS_OUT).log 2>&1; status=$$?; \
	cat $(CROSSINGS_OUT).log; \
	exit $$status
