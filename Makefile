# ============================================================================
# Makefile  build, simulate and sign off the bias-line driver
# ============================================================================
SHELL      := bash
CELLS      := bias_core main_amp nic_core seq_power
BUILD      := build
XSCHEM     := xschem -n -s -q -x --rcfile cells/xschemrc
SIM_NETS   := $(CELLS:%=$(BUILD)/netlist/%.spice)
LVS_NETS   := $(CELLS:%=$(BUILD)/netlist_lvs/%.spice)
SEQ_NET    := $(BUILD)/seq/seq.spice
CONFIG     := signoff/line_driver.toml

# Yosys's abc can hang under a long TMPDIR.
export TMPDIR := /tmp

.PHONY: all deps netlists seq sim crossings test pytest signoff pending clean

all: netlists seq

# ----------------------------------------------------------------------------
# tools
# ----------------------------------------------------------------------------
TOOLS := ngspice xschem yosys iverilog verilator openroad magic netgen klayout signoff

# The EDA tools come with the machine; only Python packages are installed here.
deps:
	@for tool in $(TOOLS); do command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@python3 -c 'import pytest' 2> /dev/null || python3 -m pip install --quiet pytest

# ----------------------------------------------------------------------------
# netlists
# ----------------------------------------------------------------------------
netlists: $(SIM_NETS) $(LVS_NETS)

# Several xschem runs in one second need the undo buffer in memory.
$(BUILD)/netlist/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym) | $(HOME)/.xschem
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set undo_type memory; set lvs_ignore 0; set top_is_subckt 1' -o $(@D) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $(@D)/$*.log)"; exit 1; }

# Estimated wire loads carry lvs_ignore, so this netlist is the one a layout meets.
$(BUILD)/netlist_lvs/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym) | $(HOME)/.xschem
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set undo_type memory; set lvs_ignore 1; set top_is_subckt 1' -o $(@D) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $(@D)/$*.log)"; exit 1; }

$(HOME)/.xschem:
	mkdir -p $@

# ----------------------------------------------------------------------------
# sequencer
# ----------------------------------------------------------------------------
seq: $(SEQ_NET)

$(SEQ_NET): rtl/seq.sv flow/seq/synth.sh $(wildcard flow/seq/*.py flow/seq/*.ys flow/seq/*.tcl)
	bash flow/seq/synth.sh $(@D)

# ----------------------------------------------------------------------------
# simulation and sign-off
# ----------------------------------------------------------------------------
sim: deps all
	signoff sim $(CONFIG) whole --corner tt --samples 0

# Crossings of the specification's ranges that CI does not run. The corner
# list is joined with the benches and cells of the sign-off configuration.
CROSSINGS  := ff_cold,ff_hot_low,ss_low_cold,ss_low_hot
CROSS_RUNS := loop nic_loop nic_ac settle bias_start offset whole

crossings: deps all
	@mkdir -p $(BUILD)/cross
	{ cat tb/crossings.corners.toml; sed -n '/^\[spice\]/,/^# planted faults/p' $(CONFIG) | sed '$$d'; } > $(BUILD)/cross/crossings.toml
	for bench in $(CROSS_RUNS); do signoff sim $(BUILD)/cross/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 || exit 1; done

pytest:
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# The open items are printed whatever the verdict.
test: deps all
	python3 -m pytest -q tests; tests=$$?; \
	signoff run $(CONFIG); verdict=$$?; \
	$(MAKE) --no-print-directory pending; \
	exit $$(( tests || verdict ))

clean:
	rm -rf $(BUILD)
