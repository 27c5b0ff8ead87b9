SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/troca_ctrl_cosim.vvp
LOGIC_TB := build/troca_ctrl_tb.vvp

.PHONY: all cosim convert crossings dac-timing escape-check layout logic-test plots reduced signoff test clean

all: cosim

# CONTROLLER IMAGES
cosim: $(COSIM)

$(COSIM): rtl/troca_ctrl.sv tb/troca_ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -s troca_ctrl_cosim -o $@ rtl/troca_ctrl.sv tb/troca_ctrl_cosim.sv

$(LOGIC_TB): rtl/troca_ctrl.sv tb/troca_ctrl_tb.sv
	mkdir -p build
	iverilog -g2012 -Wall -s troca_ctrl_tb -o $@ rtl/troca_ctrl.sv tb/troca_ctrl_tb.sv

logic-test: $(LOGIC_TB)
	vvp -n $(LOGIC_TB)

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

# PICTURES OF THE DRAWN BLOCKS FOR THE DATASHEET
PYTHON_EXE ?= python3

plots: layout
	for cell in $(DRAWN); do $(PYTHON_EXE) scripts/layout_png.py build/gds/$$cell.gds doc/plots/$${cell}_layout.png; done

# MAIN JOB
convert: cosim reduced
	$(SIGNOFF) sim signoff/troca.toml convert --corner tt

# GENERATE-MODE SEEDS AT 1.1 TIMES FULL SCALE AND AT FULL SCALE
escape-check: cosim reduced
	$(SIGNOFF) sim signoff/troca.toml generate --corner tt --at seed=0.55,0.5 --out build/escape

# CROSSINGS OF THE SPECIFICATION'S RANGES, OUTSIDE CI
crossings: cosim reduced
	tclsh scripts/crossings.tcl

# STAGE A'S DAC DRIVE AGAINST THE AMPLIFY PHASE, OUTSIDE CI
dac-timing: reduced
	tclsh scripts/dac_timing.tcl

# SIGN-OFF
signoff: cosim layout reduced
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

test: logic-test signoff

clean:
	rm -rf $(COSIM) $(LOGIC_TB) build/signoff build/escape
