FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cal_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/cal_sar.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# SLOW AND FAST CORNERS
# The logic's supply is 1.71 to 1.89 V over -40 to 105 C, so the kit's 1.60 V slow and 1.95 V
# fast views bound it. At 1.60 V the cold slow view is slower than the hot one (setup slack
# 0.92 against 1.14 ns on the same layout), and the cold fast view has the least hold slack.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# PORT BUFFERS
# The flow picks sky130_fd_sc_hd__clkdlybuf4s15_1, a delay cell, for its port buffers when left to
# itself, which put 0.87 ns of the 1.13 ns sw to sw_en path into the wake-up time.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# FLOORPLAN
# Fixed rather than from utilisation, so the core holds two met4 and two met5 power straps.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5
