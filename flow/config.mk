# trim_fsm on sky130hd with the stock ORFS flow (flow/run.sh sets BAYSONDE_ROOT)
export DESIGN_NAME = trim_fsm
export DESIGN_NICKNAME = trim_fsm
export PLATFORM = sky130hd

export VERILOG_FILES = $(BAYSONDE_ROOT)/rtl/trim_fsm.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BAYSONDE_ROOT)/flow/trim_fsm.sdc

# timing at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The port budgets count from the built tree, so timing is repaired in post_cts.tcl with the SDC read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BAYSONDE_ROOT)/flow/post_cts.tcl
export BAYSONDE_SDC = $(BAYSONDE_ROOT)/flow/trim_fsm.sdc

# about 25 registers and their logic
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5
