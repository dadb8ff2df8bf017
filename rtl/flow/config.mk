# ------------------------------------------------------------------------------
# config.mk: ORFS configuration of the sequencer
# ------------------------------------------------------------------------------
# ORFS design configuration of the sequencer odepot_seq on the kit's standard cells.
# Used by benches/seq_flow.sh (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=rtl/flow/config.mk),
# which sets SEQ_ROOT to the project root and WORK_HOME to build/seq_flow.
export DESIGN_NAME     = odepot_seq
export DESIGN_NICKNAME = odepot_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/odepot_seq.sv
export SDC_FILE      = $(SEQ_ROOT)/rtl/flow/odepot_seq.sdc

# Timing at both library corners of the kit (slow 1.08 V 125 C, fast 1.32 V -40 C): repair and
# report over both.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# About 60 cells: a small core at low utilisation routes at once.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair hold with a little margin over the fast corner.
export HOLD_SLACK_MARGIN = 0.1
