# Stock flow of the control logic on sky130hd

export DESIGN_NAME = bourx_ctrl
export DESIGN_NICKNAME = bourx_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(BOURX_ROOT)/rtl/bourx_ctrl.sv
export SDC_FILE = $(BOURX_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.4

# time both process corners, and leave some hold margin for the fast one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export WORK_HOME = $(BOURX_ROOT)/build/flow
export OR_SEED = 7
