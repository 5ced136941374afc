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
# Tests and sign-off
# ----------------------------------------------------------------------------
# signoff exits non-zero on FAIL and ERROR, and its last line is the verdict.
test: cosim lists
	python3 -m pytest -q tests
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run signoff/pufref_core.toml
	signoff run signoff/pufref.toml
