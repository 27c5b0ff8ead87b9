SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/troca_ctrl_cosim.vvp
LOGIC_TB := build/troca_ctrl_tb.vvp

.PHONY: all cosim convert escape-check logic-test signoff test clean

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

# MAIN JOB
convert: cosim
	$(SIGNOFF) sim signoff/troca.toml convert --corner tt

# GENERATE-MODE SEEDS AT 1.1 TIMES FULL SCALE AND AT FULL SCALE
escape-check: cosim
	$(SIGNOFF) sim signoff/troca.toml generate --corner tt --at seed=0.55,0.5 --out build/escape

# SIGN-OFF
signoff: cosim
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

test: logic-test signoff

clean:
	rm -rf $(COSIM) $(LOGIC_TB) build/signoff build/escape
