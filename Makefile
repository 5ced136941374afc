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
