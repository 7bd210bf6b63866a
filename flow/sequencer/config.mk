# ORFS settings for the wake-up sequencer on sky130hd

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(NOTCHRX_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(NOTCHRX_ROOT)/flow/sequencer/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# Slow is ss at 1.60 V and -40 C, which is slower than at 100 C in this kit.
# Fast is ff at 1.95 V and -40 C, the shortest delays for hold.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The met4 and met5 straps of the stock grid are 27 um apart, so the core is
# made large enough to hold two of each.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.4
