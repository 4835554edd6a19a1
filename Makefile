# mosdub build and test

PDK_ROOT ?= /opt/pdk
SHELL := /bin/bash
export TMPDIR := /tmp

CELLS := mosdub_core mosdub_capbank mosdub_drivers mosdub_divider mosdub_comparator mosdub_precharge
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CTRL := build/ctrl/mosdub_ctrl.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM := xschem -n -s -q -x --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

.PHONY: all netlists ctrl typical test unit signoff regulation clean

all: netlists ctrl

netlists: $(NETLISTS)

ctrl: $(CTRL)

# Netlist a leaf schematic
# top_is_subckt gives a real .subckt and keeps the junction areas, which
# the LVS format would drop.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	@echo "netlist $*"
	@$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(dir $@) $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $*: no .subckt line in $@"; rm -f $@; exit 1; }

# Synthesise the control logic
build/ctrl/mosdub_ctrl.v: rtl/mosdub_ctrl.sv synth/mosdub_ctrl.ys
	@mkdir -p $(dir $@)
	@echo "synthesise mosdub_ctrl"
	@yosys -q -l build/ctrl/yosys.log -s synth/mosdub_ctrl.ys

# Write the logic as kit cells
$(CTRL): build/ctrl/mosdub_ctrl.v scripts/netlist_to_spice.tcl
	@echo "write mosdub_ctrl as SPICE"
	@tclsh scripts/netlist_to_spice.tcl -ports "TICKD EN RANGE VALID ABOVE PHASE_A PHASE_B PRECHARGE"

# Run the regulator at typical
typical: all
	signoff sim signoff/mosdub.toml function --corner tt

# Run every test
test: unit signoff

unit: all
	@echo "test measurements"
	@tclsh tests/measure.test
	@echo "test pump sizing"
	@tclsh tests/pump_sizing.test
	@echo "test control logic"
	@iverilog -g2012 -o build/ctrl/ctrl_tb.vvp tests/ctrl_tb.sv rtl/mosdub_ctrl.sv
	@vvp -n build/ctrl/ctrl_tb.vvp
	@echo "compare the pump with the sizing tool"
	@tclsh scripts/sizing_check.tcl

signoff: all
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Run the regulation bench at typical
# It is too long for CI, so its figures are recorded in the README.
regulation: all
	signoff sim sweeps/mosdub-sweeps.toml regulation --corner tt --at vdd=1.2 --samples 0

clean:
	rm -rf build
