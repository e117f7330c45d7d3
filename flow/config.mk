FLOW_PROJECT := $(abspath $(dir $(DESIGN_CONFIG))/..)
FLOW_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM = sky130hd
export DESIGN_NAME = sar_ctrl

export VERILOG_FILES = $(FLOW_PROJECT)/rtl/sar_ctrl.sv
export SDC_FILE = $(FLOW_PROJECT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# timing corners
# At 1.60 V the cells are slower cold than hot, so ss at -40 C bounds the slow end of 1.62 V
# and 0 to 70 C, for setup and for the removal checks of the reset synchroniser alike. ff at
# 1.95 V and -40 C is the kit's fastest view; the 5 % early derate covers the step to 1.98 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(FLOW_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

export OR_SEED = 1
