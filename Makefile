SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/troca_ctrl_cosim.vvp
LOGIC_TB := build/troca_ctrl_tb.vvp
LOGIC_BENCH := build/troca_logic_tb.vvp
MODEL_SOURCES := rtl/troca_ctrl.sv model/troca_model.sv tb/troca_model_run.sv
MODEL := build/model/troca_model_run
MODEL_VVP := build/troca_model_run.vvp

.PHONY: all cal-bridge-delay calibration-run cosim convert crossings dac-timing escape-check flow layout logic logic-test model model-test plots reduced signoff startup-ramp test clean

all: cosim model

# CONTROLLER IMAGES
cosim: $(COSIM)

$(COSIM): rtl/troca_ctrl.sv tb/troca_ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -s troca_ctrl_cosim -o $@ rtl/troca_ctrl.sv tb/troca_ctrl_cosim.sv

$(LOGIC_TB): rtl/troca_ctrl.sv tb/troca_ctrl_tb.sv tb/parity_reference.svh
	mkdir -p build
	iverilog -g2012 -Wall -I tb -s troca_ctrl_tb -o $@ rtl/troca_ctrl.sv tb/troca_ctrl_tb.sv

$(LOGIC_BENCH): rtl/troca_ctrl.sv model/troca_model.sv tb/troca_logic_tb.sv tb/parity_reference.svh
	mkdir -p build
	iverilog -g2012 -Wall -I tb -s troca_logic_tb -o $@ rtl/troca_ctrl.sv model/troca_model.sv tb/troca_logic_tb.sv

# The unit testbench stops on a failed check. The bench around the model prints its
# failures for the logic_bench and logic_reset rows and ends normally, so logic-test
# reads its figures.
logic: $(LOGIC_TB) $(LOGIC_BENCH)
	vvp -n $(LOGIC_TB)
	vvp -n $(LOGIC_BENCH) $$(cat tests/cases/logic/model.args)

logic-test: $(LOGIC_TB) $(LOGIC_BENCH)
	@$(MAKE) -s logic > build/logic.log; status=$$?; tail -n 12 build/logic.log; test $$status -eq 0
	@grep -qx "failures = 0" build/logic.log && grep -qx "unknown_outputs = 0" build/logic.log

# REAL-NUMBER MODEL AROUND THE CONTROLLER
# A random-stream run of 2^21 cycles takes about 3.4 minutes in Icarus and 3 s compiled
# by Verilator, with the same bits (tests/model_images_test.tcl), so the benches run the
# Verilator image and the tests hold the two together.
model: $(MODEL) $(MODEL_VVP)

$(MODEL): $(MODEL_SOURCES)
	mkdir -p build/model
	verilator --binary --timing -O3 --top-module troca_model_run -Mdir build/model/obj -o ../troca_model_run $(MODEL_SOURCES) > build/model/verilator.log
	test -x $@

$(MODEL_VVP): $(MODEL_SOURCES)
	mkdir -p build
	iverilog -g2012 -Wall -s troca_model_run -o $@ $(MODEL_SOURCES)

model-test: model
	tclsh tests/calibration_search_test.tcl
	tclsh tests/estimators_test.tcl
	tclsh tests/spectrum_test.tcl
	tclsh tests/model_images_test.tcl

# LAYOUT
# Each drawn block is one Magic script that writes its GDS into the folder it runs in.
# Magic exits with 0 after a script error, so the old GDS goes first and its absence
# stops the build.
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := troca_ota troca_mdac

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	rm -f $@
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null > $*.log 2>&1
	test -s $@

# NETLISTS THAT THE LOOP BENCHES SIMULATE
# Magic's full extraction (through the block's own analog configuration, which signs it
# off as it is) reduced by scripts/reduce_extracted.tcl: parallel fingers written once
# with m, and small coupling away from floating and output nets moved to ground. signoff/troca.toml
# simulates these; the analog configurations keep Magic's netlist.
reduced: $(DRAWN:%=build/reduced/%.spice)
.SECONDARY: $(DRAWN:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds signoff/%.toml
	$(SIGNOFF) extract signoff/$*.toml $*
	test -s $@

build/reduced/%.spice: build/extracted/%.spice scripts/reduce_extracted.tcl
	mkdir -p build/reduced
	tclsh scripts/reduce_extracted.tcl $< $@

# CONTROLLER THROUGH THE STOCK FLOW
# The same script is signoff's flow bench, which runs it in its own folder.
flow:
	tclsh flow/flow.tcl

# PICTURES FOR THE DATASHEET
PYTHON_EXE ?= python3

plots: layout cosim model reduced
	for cell in $(DRAWN); do $(PYTHON_EXE) scripts/layout_png.py build/gds/$$cell.gds doc/plots/$${cell}_layout.png; done
	command -v gnuplot >/dev/null || (apt-get update -qq && apt-get install -y -qq gnuplot-nox)
	tclsh scripts/plot_model.tcl
	tclsh scripts/plot_return_map.tcl

# MAIN JOB
# signoff sim exits non-zero on any unmet row, so the job fails only when the
# conversion left no table, and prints the table either way.
convert: cosim model reduced
	-$(SIGNOFF) sim signoff/troca.toml convert --corner tt --out build/convert
	@test -s build/convert/spec/convert/tt/convert_table.txt || { echo "convert: the simulation failed, see build/convert/spec/convert/tt" >&2; exit 1; }
	@cat build/convert/spec/convert/tt/convert_table.txt

# GENERATE-MODE SEEDS AT 1.1 TIMES FULL SCALE AND AT FULL SCALE
escape-check: cosim reduced
	$(SIGNOFF) sim signoff/troca.toml generate --corner tt --at seed=0.55,0.5 --out build/escape

# CROSSINGS OF THE SPECIFICATION'S RANGES, OUTSIDE CI
crossings: cosim reduced
	tclsh scripts/crossings.tcl

# STAGE A'S DAC DRIVE AGAINST THE AMPLIFY PHASE, OUTSIDE CI
dac-timing: reduced
	tclsh scripts/dac_timing.tcl

# START-UP CALIBRATION ON TRANSISTORS, OUTSIDE CI
# Each target runs its own part and rewrites doc/calibration_runs.md from every part
# run so far. The convert bench that calibration-run compares against needs the model.
cal-bridge-delay: cosim reduced
	tclsh scripts/calibration_runs.tcl bridge-delay

startup-ramp: cosim reduced
	tclsh scripts/calibration_runs.tcl startup-ramp

calibration-run: cosim model reduced
	tclsh scripts/calibration_runs.tcl calibration

# SIGN-OFF
signoff: cosim model layout reduced
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

test: logic-test model-test signoff

clean:
	rm -rf $(COSIM) $(LOGIC_TB) $(LOGIC_BENCH) $(MODEL_VVP) build/model build/signoff build/escape build/convert build/flow
