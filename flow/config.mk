export DESIGN_NAME = bandtrim_cal
export DESIGN_NICKNAME = bandtrim_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(ROOT)/rtl/bandtrim_cal.sv
export SDC_FILE = $(ROOT)/flow/constraint.sdc

# read_slang, and the stock map of OPENROAD_CLKGATE to the kit's dlclkp
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D OPENROAD_CLKGATE

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1

export OR_SEED = 1
