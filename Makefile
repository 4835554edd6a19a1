# mosdub build and test

PDK_ROOT ?= /opt/pdk
SHELL := /bin/bash
export TMPDIR := /tmp

CELLS := mosdub_core mosdub_capbank mosdub_drivers mosdub_divider mosdub_comparator mosdub_precharge
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CTRL := build/ctrl/mosdub_ctrl.spice build/ctrl/mosdub_ctrl_events.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM := xschem -n -s -q -x --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

.PHONY: all netlists ctrl typical test unit signoff regulation convergence noload-check ctrl-timing ctrl-events-check profile noload-current crossings modelcheck curves plots flow model model-records schematic-records fine-records noise clean

all: netlists ctrl build/step_window.spice build/netlist/mosdub_pump_block.spice build/layout/mosdub_pump.gds build/mosdub_ip.spice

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

# Write the pump with its slices, for its own configuration
build/netlist/mosdub_pump_block.spice: build/netlist/mosdub_core.spice build/netlist/mosdub_capbank.spice spice/mosdub_pump.spice
	@cat $^ > $@

# Draw the pump
build/layout/mosdub_pump.gds: layout/mosdub_pump.tcl build/netlist/mosdub_core.spice build/netlist/mosdub_capbank.spice
	@mkdir -p $(dir $@)
	@echo "draw mosdub_pump"
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/mosdub_pump.tcl > build/layout/magic.log 2>&1 \
		|| { echo "draw mosdub_pump: magic failed, see build/layout/magic.log"; exit 1; }
	@test -s $@ || { echo "draw mosdub_pump: no GDS written, see build/layout/magic.log"; exit 1; }

# Render the layout for the datasheet
doc/mosdub_pump.png: build/layout/mosdub_pump.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py

# Extract the pump for the IP netlist
build/ip/mosdub_pump.spice: layout/extract_pump.tcl build/layout/mosdub_pump.gds
	@mkdir -p $(dir $@)
	@echo "extract mosdub_pump"
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/extract_pump.tcl > build/ip/magic.log 2>&1 \
		|| { echo "extract mosdub_pump: magic failed, see build/ip/magic.log"; exit 1; }
	@test -s $@ || { echo "extract mosdub_pump: no netlist written, see build/ip/magic.log"; exit 1; }

# Write the whole IP as one netlist
build/mosdub_ip.spice: scripts/ip_netlist.tcl build/ip/mosdub_pump.spice $(NETLISTS) $(CTRL) spice/mosdub.spice spice/mosdub_pump.spice
	@echo "write the IP netlist"
	@tclsh scripts/ip_netlist.tcl

# Write the step window of the whole-regulator benches
build/step_window.spice: scripts/step_window.tcl
	@mkdir -p $(dir $@)
	@tclsh scripts/step_window.tcl $@

# Synthesise the control logic
build/ctrl/mosdub_ctrl.json: rtl/mosdub_ctrl.sv synth/mosdub_ctrl.ys
	@mkdir -p $(dir $@)
	@echo "synthesise mosdub_ctrl"
	@yosys -q -l build/ctrl/yosys.log -s synth/mosdub_ctrl.ys

# Write the logic as kit cells
build/ctrl/mosdub_ctrl.spice: build/ctrl/mosdub_ctrl.json scripts/netlist_to_spice.tcl scripts/yosys_json.tcl
	@echo "write mosdub_ctrl as SPICE"
	@tclsh scripts/netlist_to_spice.tcl -ports "TICKD EN RANGE VALID ABOVE CHARGED PHASE_A PHASE_B PRECHARGE"

# Write the logic as XSPICE event cells
build/ctrl/mosdub_ctrl_events.spice: build/ctrl/mosdub_ctrl.json scripts/netlist_to_events.tcl scripts/yosys_json.tcl
	@echo "write mosdub_ctrl as event cells"
	@tclsh scripts/netlist_to_events.tcl -ports "TICKD EN RANGE VALID ABOVE CHARGED PHASE_A PHASE_B PRECHARGE"

# Run the regulator at typical
typical: all
	@rm -rf build/typical
	@tclsh scripts/follow.tcl build/typical signoff sim signoff/mosdub.toml function --corner tt --out build/typical

# Run every test
test: unit signoff

unit: all
	@echo "test measurements"
	@tclsh tests/measure.test
	@echo "test trim script"
	@tclsh tests/trim.test
	@echo "test no-load figures"
	@tclsh tests/noload.test
	@echo "test symbol"
	@tclsh tests/symbol.test
	@echo "test IP netlist"
	@tclsh tests/ip_netlist.test
	@echo "test bench library"
	@tclsh tests/bench.test
	@echo "test model block runs"
	@tclsh tests/blocks.test
	@echo "test real-number model"
	@tclsh tests/model.test
	@echo "test output spectrum"
	@tclsh tests/spectrum.test
	@echo "test pump sizing"
	@tclsh tests/pump_sizing.test
	@echo "test control logic"
	@iverilog -g2012 -o build/ctrl/ctrl_tb.vvp tests/ctrl_tb.sv rtl/mosdub_ctrl.sv
	@vvp -n build/ctrl/ctrl_tb.vvp
	@echo "test synthesised control logic"
	@iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -o build/ctrl/ctrl_gates_tb.vvp tests/ctrl_tb.sv build/ctrl/mosdub_ctrl.v \
		$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
		$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v
	@vvp -n build/ctrl/ctrl_gates_tb.vvp
	@echo "compare the pump with the sizing tool"
	@tclsh scripts/sizing_check.tcl

# Run every configuration
# The pump's configuration takes about a minute, mostly on one core, so it
# runs beside the regulator's and prints its log when both have ended.
signoff: all
	@mkdir -p build/logs
	@status=0; pids=""; \
	for config in $(filter-out signoff/mosdub.toml,$(CONFIGS)); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config, beside the regulator, into build/logs/$$name.log"; \
		signoff run $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	echo "signoff run signoff/mosdub.toml"; \
	signoff run signoff/mosdub.toml || status=1; \
	for entry in $$pids; do \
		name=$${entry#*:}; \
		wait $${entry%%:*} || status=1; \
		echo "signoff run signoff/$$name.toml"; \
		cat build/logs/$$name.log; \
	done; \
	exit $$status

# Run the regulation bench at typical, at each supply that its rows read
regulation: all
	@rm -rf build/regulation
	@tclsh scripts/follow.tcl build/regulation signoff sim signoff/mosdub.toml regulation --corner tt --samples 0 --out build/regulation

# Check every device size against the kit's model bins
# It runs each leaf in plain ngspice, without signoff's ng_nomodcheck.
modelcheck: netlists ctrl
	tclsh scripts/modelcheck.tcl

# Compare every figure with the step control halved
# It is too long for CI, so its results are recorded in doc/convergence.rst.
convergence: all
	tclsh scripts/convergence.tcl

# Time ctrl's event cells from transistor runs
# It writes benches/ctrl_timing.tcl, which is committed.
ctrl-timing: all
	tclsh scripts/ctrl_timing.tcl

# Compare the regulation bench with ctrl as event cells and on transistors
# It is too long for CI, so its results are recorded in doc/convergence.rst.
ctrl-events-check: all
	tclsh scripts/ctrl_events_check.tcl

# Profile a whole-regulator case by block and step window
# Its results are recorded in doc/convergence.rst.
profile: all
	signoff sim sweeps/profile.toml profile --corner tt --out build/profile

# Run the block benches at the crossing corners
# It is too long for CI, so its results are recorded in doc/crossings.rst.
crossings: all
	tclsh scripts/crossings.tcl

# Compare the short no-load mean with a full-length run
# It is too long for CI, so its results are recorded in doc/convergence.rst.
noload-check: all
	tclsh scripts/noload_check.tcl

# Run the quiescent bench at every corner and at 0 C, 27 C and 70 C
# It is too long for CI, so its results are recorded in the datasheet.
noload-current: all
	tclsh scripts/noload_current.tcl

# Run the sweeps behind the datasheet's curves
# It is too long for CI, so its results are recorded in doc/curves.rst.
curves: all
	tclsh scripts/curves.tcl

# Plot the datasheet's curves from the records of make curves
plots:
	tclsh scripts/plots.tcl

# Run the model at typical, 1.2 V and 150 uA in the high range
# Its parameters default to the block runs at tt.
model:
	@mkdir -p build/model
	@iverilog -g2012 -o build/model/typical.vvp model/mosdub.sv model/cases.sv rtl/mosdub_ctrl.sv
	@vvp -n build/model/typical.vvp +case=steady +vin=1.2 +load=150e-6 | grep ' = '

# Record what the model covers and CI does not
# It is too long for CI, so its results are recorded in doc/model.rst.
model-records: all
	tclsh scripts/model_records.tcl

# Run the regulation and start-up benches on the schematic
# It is too long for CI, so its results are recorded in the datasheet.
schematic-records: all
	tclsh scripts/schematic_records.tcl

# Repeat the records outside CI with the step control halved
# It needs make schematic-records, make curves and make model-records first,
# and its results are recorded in doc/convergence.rst.
fine-records: all
	tclsh scripts/fine_records.tcl

# Estimate the noise of the trip level from .noise
# It is an estimate outside CI, recorded in the datasheet.
noise: netlists
	@for corner in tt ss_cold ff_hot; do \
		signoff sim sweeps/noise.toml noise --corner $$corner --out build/noise/$$corner || exit 1; \
	done

# Run the OpenROAD flow of the control logic in build/flow
flow:
	tclsh scripts/flow.tcl

clean:
	rm -rf build
