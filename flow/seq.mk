# Wake-up sequencer through the stock OpenROAD flow on sky130hd
export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/seq.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing at the macro's slow and fast corners, ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 85 C)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.5

# The flow repairs timing after the tree in POST_CTS_TCL, where the clocks are propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.5

# One site either side of every cell keeps conb_1 clear of its neighbours' npc.2 spacing
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export NUM_CORES = 2
export OR_SEED = 7
