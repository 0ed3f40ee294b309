# ============================================================================
# Makefile  build, simulate and sign off the bias-line driver
# ============================================================================
SHELL      := bash
CELLS      := bias_core main_amp nic_core seq_power supply_good
BUILD      := build
XSCHEM     := xschem -n -s -q -x --rcfile cells/xschemrc
SIM_NETS   := $(CELLS:%=$(BUILD)/netlist/%.spice)
LVS_NETS   := $(CELLS:%=$(BUILD)/netlist_lvs/%.spice)
SEQ_NET    := $(BUILD)/seq/seq.spice
CONFIG     := signoff/line_driver.toml
CONFIGS    := $(CONFIG) signoff/nic_core.toml

# Yosys's abc can hang under a long TMPDIR.
export TMPDIR := /tmp

.PHONY: all deps netlists seq sim crossings mismatch ramp_slow datasheet test pytest signoff pending clean

all: netlists seq layout

# ----------------------------------------------------------------------------
# tools
# ----------------------------------------------------------------------------
TOOLS := ngspice xschem yosys iverilog verilator openroad magic netgen klayout signoff

# The EDA tools come with the machine; only Python packages are installed here.
deps:
	@for tool in $(TOOLS); do command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@python3 -c 'import pytest' 2> /dev/null || python3 -m pip install --quiet pytest
	@python3 -c 'import matplotlib' 2> /dev/null || python3 -m pip install --quiet matplotlib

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
SEQ_FLOW   := flow/seq/flow.sh flow/seq/config.mk flow/seq/seq.sdc flow/seq/seq_spice.py \
              $(wildcard flow/seq/*.tcl)

seq: $(SEQ_NET)

# One run of the OpenROAD flow, whose final netlist becomes the subcircuit.
# The seq_flow bench times the same run and refuses one older than these.
$(SEQ_NET): rtl/seq.sv $(SEQ_FLOW)
	bash flow/seq/flow.sh $(@D)
	@test -s $@ || { echo "flow/seq/flow.sh wrote no $@"; exit 1; }

# ----------------------------------------------------------------------------
# simulation and sign-off
# ----------------------------------------------------------------------------
sim: deps all
	signoff sim $(CONFIG) whole --corner tt --samples 0

# Parallel runs of the simulations outside CI (make mismatch SIM_JOBS=8).
SIM_JOBS ?= 2

# Crossings of the specification's ranges that CI does not run. The corner
# list is joined with the benches and cells of the sign-off configuration.
CROSSINGS  := ff_cold,ff_hot_low,ss_low_cold,ss_low_hot
CROSS_RUNS := loop nic_loop nic_ac settle bias_start offset whole pd rewake long_pd supply_good ramp mode
CROSS_OUT  := $(BUILD)/signoff/crossings

# Rows tied to named corners of their own are left out of the crossings.
export DROP_CORNER_ROWS := /^\[\[spec\]\]/ { block = $$0 "\n"; inside = 1; next } \
    inside && /^$$/ { if (block !~ /corners/) printf "%s", block; print; inside = 0; next } \
    inside { block = block $$0 "\n"; next } { print }

# One run of all benches, because each run empties its out folder first.
crossings: deps all
	@mkdir -p $(BUILD)/cross
	{ cat tb/crossings.corners.toml; sed -n '/^\[spice\]/,/^# planted faults/p' $(CONFIG) | sed '$$d' | awk "$$DROP_CORNER_ROWS"; } > $(BUILD)/cross/crossings.toml
	signoff sim $(BUILD)/cross/crossings.toml $(CROSS_RUNS) --corner $(CROSSINGS) --samples 0 -j $(SIM_JOBS) --out $(CROSS_OUT)

# Mismatch samples of the loop and settling benches at every locked corner,
# which CI does not run. The locked corners are joined with the project's
# own rows and the benches and cells of the sign-off configuration.
LIMITS        := signoff/line_driver.limits.toml
MISMATCH_RUNS := settle nic_loop loop mode
MISMATCH_OUT  := $(BUILD)/signoff/mismatch

mismatch: deps all
	@mkdir -p $(BUILD)/mismatch
	{ awk '/^\[\[spec\]\]/ {exit} {print}' $(LIMITS); cat tb/mismatch.rows.toml; sed -n '/^\[spice\]/,/^# planted faults/p' $(CONFIG) | sed '$$d'; } > $(BUILD)/mismatch/mismatch.toml
	signoff validate $(BUILD)/mismatch/mismatch.toml
	signoff sim $(BUILD)/mismatch/mismatch.toml $(MISMATCH_RUNS) --samples 10 -j $(SIM_JOBS) --out $(MISMATCH_OUT)

# The wake on a 100 us supply ramp at tt, which is too long for CI. The
# locked corners are joined with the benches and cells of the sign-off
# configuration and the slow ramp's own bench. Its one run costs about
# 68 minutes of CPU, more than twice the tools' time-out of 30 minutes.
RAMP_SLOW_OUT := $(BUILD)/signoff/ramp_slow

ramp_slow: deps all
	@mkdir -p $(BUILD)/ramp_slow
	{ echo 'patience = 6'; awk '/^\[\[spec\]\]/ {exit} {print}' $(LIMITS); sed -n '/^\[spice\]/,/^# planted faults/p' $(CONFIG) | sed '$$d'; cat tb/ramp_slow.toml; } > $(BUILD)/ramp_slow/ramp_slow.toml
	signoff validate $(BUILD)/ramp_slow/ramp_slow.toml
	signoff sim $(BUILD)/ramp_slow/ramp_slow.toml ramp_slow --corner tt --samples 0 -j 1 --out $(RAMP_SLOW_OUT)

# The datasheet, doc/datasheet.rst, with its tables and curves. The sign-off
# and mismatch runs are made again when they are older than the sources.
datasheet: deps all
	python3 doc/datasheet.py --stale line_driver || signoff run $(CONFIG)
	python3 doc/datasheet.py --stale nic_core || signoff run signoff/nic_core.toml
	python3 doc/datasheet.py --stale mismatch || $(MAKE) --no-print-directory mismatch
	python3 doc/datasheet_plots.py
	python3 doc/datasheet.py
	$(PYTHON_EXE) doc/nic_core_layout.py

pytest:
	python3 -m pytest -q tests

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# The open items are printed whatever the verdict.
test: deps all
	python3 -m pytest -q tests; tests=$$?; \
	verdict=0; for config in $(CONFIGS); do signoff run $$config || verdict=1; done; \
	$(MAKE) --no-print-directory pending; \
	exit $$(( tests || verdict ))

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# layout
# ----------------------------------------------------------------------------
.PHONY: layout

LAYOUT_GDS := $(BUILD)/layout/nic_core.gds
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Signoff extracts the GDS itself, so the layout is the only product.
layout: $(LAYOUT_GDS)

# Magic exits with 0 when the script fails, so the old GDS is removed first.
$(LAYOUT_GDS): layout/nic_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/nic_core.tcl > $(@D)/nic_core.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (see $(@D)/nic_core.log)"; exit 1; }
