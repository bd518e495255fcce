export DESIGN_NAME = gisod_seq
export DESIGN_NICKNAME = gisod_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(GISOD_ROOT)/rtl/gisod_seq.sv
export SDC_FILE = $(GISOD_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The logic supply spans 1.62 to 1.98 V over -40 to 85 C
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# The die is wider than the cells need so that the met4 and met5 straps of the stock grid land on it
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5
