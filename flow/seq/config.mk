# ============================================================================
# config.mk  OpenROAD flow settings of the sequencer
# ============================================================================

export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/seq.sv
export SDC_FILE           = $(SEQ_ROOT)/flow/seq/seq.sdc
export SEQ_SDC            = $(SEQ_ROOT)/flow/seq/seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Threads fixed at one, so that every host routes with the same settings.
export NUM_CORES = 1

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export SEQ_LIB_DIR    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 10 10 50 50
export PLACE_DENSITY = 0.45

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------
# The stock tree step repairs with the SDC already gone, so repair runs again
# in the post-tree hook with the constraints read afresh.
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_ROOT)/flow/seq/post_cts.tcl

# ----------------------------------------------------------------------------
# Tie cells
# ----------------------------------------------------------------------------
export PRE_GLOBAL_PLACE_TCL = $(SEQ_ROOT)/flow/seq/pad_ties.tcl
export PRE_RESIZE_TCL       = $(SEQ_ROOT)/flow/seq/pad_ties.tcl
export PRE_DETAIL_PLACE_TCL = $(SEQ_ROOT)/flow/seq/pad_ties.tcl
export PRE_CTS_TCL          = $(SEQ_ROOT)/flow/seq/pad_ties.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SEQ_ROOT)/flow/seq/pad_ties.tcl
