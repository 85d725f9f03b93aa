# Phase sequencer on sky130hd

SEQ_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SEQ_PROJECT_DIR := $(abspath $(SEQ_FLOW_DIR)/..)
SEQ_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = phase_seq
export DESIGN_NICKNAME = phase_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQ_PROJECT_DIR)/rtl/phase_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc

# Timing corners
# The fast corner takes the kit's faster ff view at 1.95 V, which is the cold one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA = 0 0 45 45
export CORE_AREA = 5 5 40 40
export PLACE_DENSITY = 0.5

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Clock tree
# ck and ckd also enter the phase decode as data. Naming the two roots keeps
# the tree builder from treating the decode's inner nets as clock nets.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets {ck ckd}

# Repair after the tree in post_cts.tcl, with the SDC read again. The flow
# unsets SDC_FILE after synthesis, so its path is passed as SEQ_SDC_FILE.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_FLOW_DIR)/post_cts.tcl
export SEQ_SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc

# Keep conb_1 one site away from its neighbours before every legalisation
export PRE_DETAIL_PLACE_TCL = $(SEQ_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(SEQ_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SEQ_FLOW_DIR)/padding.tcl

export NUM_CORES = 2
