export DESIGN_NAME = troca_ctrl
export PLATFORM    = sky130hd

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SYNTHESIS
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/troca_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The flow repairs against the two sign-off corners and not against the
# platform's typical Liberty, which sign-off never reads.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2

# PLACEMENT
# Cells are spread nearly evenly over the core, so detailed routing starts with
# fewer violations and ends sooner.
export PLACE_DENSITY = 0.45

# TIMING REPAIR
# Hold is repaired to 0.1 ns, because the repairs see estimated parasitics and
# sign-off sees the routed extraction.
export HOLD_SLACK_MARGIN = 0.1
