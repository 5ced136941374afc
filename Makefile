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
# Controller bench, reset test and flow
# ----------------------------------------------------------------------------
# Each writes into the run folder that signoff gives it, or else build/NAME.
# LOGIC_MODEL names the real-number model that the logic bench compiles.
LOGIC_MODEL ?= $(ROOT)/rtl/pufref_model.sv
IVERILOG    ?= iverilog -g2012
VVP         ?= vvp -n
CELL_DIR    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CELL_TT_LIB := $(CELL_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RUN_DIR      = $(or $(SIGNOFF_DIR),$(ROOT)/build/$@)

.PHONY: logic reset flow

# The benches print their count last, and only once every case has run.
logic:
	@mkdir -p $(RUN_DIR)
	@$(IVERILOG) -I $(ROOT) -o $(RUN_DIR)/logic.vvp $(ROOT)/rtl/pufref_tmctl.sv $(LOGIC_MODEL) \
	    $(ROOT)/rtl/pufref_tmctl_bench.sv
	@$(VVP) $(RUN_DIR)/logic.vvp > $(RUN_DIR)/logic.log; status=$$?; cat $(RUN_DIR)/logic.log; \
	test $$status -eq 0 && tail -n 1 $(RUN_DIR)/logic.log | grep -q '^failures = [0-9][0-9]*$$' \
	    || { echo "logic: the bench did not reach its end" >&2; exit 1; }

# The gate-level copy is mapped with the typical Liberty and simulated with
# the kit's functional cell models.
reset:
	@mkdir -p $(RUN_DIR)
	@yosys -q -l $(RUN_DIR)/yosys.log -p "read_verilog -sv $(ROOT)/rtl/pufref_tmctl.sv; \
	    synth -top pufref_tmctl -flatten; dfflibmap -liberty $(CELL_TT_LIB); \
	    abc -liberty $(CELL_TT_LIB); opt_clean -purge; rename pufref_tmctl pufref_tmctl_gates; \
	    write_verilog -noattr -noexpr $(RUN_DIR)/pufref_tmctl_gates.v"
	@$(IVERILOG) -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(RUN_DIR)/reset.vvp \
	    $(CELL_DIR)/verilog/primitives.v $(CELL_DIR)/verilog/sky130_fd_sc_hd.v \
	    $(RUN_DIR)/pufref_tmctl_gates.v $(ROOT)/rtl/pufref_tmctl.sv $(ROOT)/rtl/pufref_tmctl_reset.sv
	@$(VVP) $(RUN_DIR)/reset.vvp > $(RUN_DIR)/reset.log; status=$$?; cat $(RUN_DIR)/reset.log; \
	test $$status -eq 0 && tail -n 1 $(RUN_DIR)/reset.log | grep -q '^unknowns = [0-9][0-9]*$$' \
	    || { echo "reset: the test did not reach its end" >&2; exit 1; }; \
	grep -q '^gate_mismatches = 0$$' $(RUN_DIR)/reset.log \
	    || { echo "reset: the gate-level copy differs from the RTL" >&2; exit 1; }

flow:
	@$(ROOT)/flow/run.sh

# ----------------------------------------------------------------------------
# Drawn leaves
# ----------------------------------------------------------------------------
MAGIC      ?= magic
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES     ?= pufref_core pufref_startup pufref_cbias pufref_buffer pufref_sinks pufref_testmux
LEAF_GDS   := $(LEAVES:%=$(ROOT)/build/layout/%.gds)
# Each sign-off configuration is a view: the set of cells that it simulates
# from their layout. Its generated lists (resistor TC restore, body noise,
# probes) are made from its own extraction into build/lists/VIEW/.
VIEWS      ?= pufref $(LEAVES)

.PHONY: layout lists

layout: $(LEAF_GDS)

$(ROOT)/build/layout/%.gds: $(ROOT)/layout/%.tcl $(ROOT)/layout/draw.tcl
	cd $(ROOT) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl

lists: layout
	cd $(ROOT) && for view in $(VIEWS); do signoff extract signoff/$$view.toml || exit 1; done
	cd $(ROOT) && python3 bench/make_lists.py $(VIEWS:%=signoff/%.toml)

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
	signoff run signoff/pufref_startup.toml
	signoff run signoff/pufref_cbias.toml
	signoff run signoff/pufref_buffer.toml
	signoff run signoff/pufref_sinks.toml
	signoff run signoff/pufref_testmux.toml
	signoff run signoff/pufref.toml

# ----------------------------------------------------------------------------
# Fixed mismatch seeds, outside CI
# ----------------------------------------------------------------------------
# One bench at tt on fixed seeds, two cores: $(1) bench, $(2) seeds, $(3)
# figure, $(4) run folder. The sample list names every voided sample and
# why, and the target fails if there is one.
define seeded_run
	@mkdir -p build
	signoff sim signoff/pufref.toml $(1) --corner tt --samples $(2) -j 2 \
	    --out $(4) > $(4).log 2>&1; status=$$?; \
	cat $(4).log; \
	python3 measure/samples.py $(4)/spec/$(1) $(3) || status=1; \
	exit $$status
endef

# signoff prints the sigma of VREF over 300 seeds, and the list gives the
# box TC's median and largest over 30.
MISMATCH_OUT  := build/mismatch-300
TC_SPREAD_OUT := build/tc-spread
.PHONY: mismatch-300 tc-spread

mismatch-300: lists
	$(call seeded_run,mismatch,300,vref_mv,$(MISMATCH_OUT))

tc-spread: lists
	$(call seeded_run,tc,30,tc_ppm,$(TC_SPREAD_OUT))

# ----------------------------------------------------------------------------
# Crossings, outside CI
# ----------------------------------------------------------------------------
# The shortest bench of each block at the crossings of bench/crossings.toml:
# core for the drawn core, startup and dead for the start-up, compliance for
# the cascode bias and sinks, pm and psrr for the buffer, idd for the whole
# circuit, top and seq for the test mux and supply for the R1-side NMOS.
CROSSINGS_OUT := build/crossings
.PHONY: crossings

crossings: cosim lists
	signoff extract bench/crossings.toml
	python3 bench/make_lists.py bench/crossings.toml
	signoff sim bench/crossings.toml core startup dead compliance pm psrr idd top seq supply -j 2 \
	    --out $(CROSSINGS_OUT) > $(CROSSINGS_OUT).log 2>&1; status=$$?; \
	cat $(CROSSINGS_OUT).log; \
	exit $$status
