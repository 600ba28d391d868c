export DESIGN_NAME = selftest_sequencer
export DESIGN_NICKNAME = selftest_sequencer
export PLATFORM = sky130hd

# PROJECT_ROOT and WORK_HOME come from scripts/selftest_flow.tcl
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/selftest_sequencer.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/selftest_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang
# Without it, adders on sky130hd map to slow ripple chains
export SYNTH_ARGS = -noabc

# CORNERS
# The flow repairs at both corners that the script times
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Repair hold past the 5% derate that the script adds
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
