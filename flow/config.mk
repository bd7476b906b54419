# ORFS design of rx_logic on ASAP7.
#   make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<build folder> finish drc
# (`make flow` at the project's root, or `python3 -m benches.flow DIR`.) Comments stand on
# their own lines: Make keeps the blanks before a trailing comment in a value.
FLOW_DESIGN := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export PLATFORM        = asap7
export DESIGN_NAME     = rx_logic
export DESIGN_NICKNAME = rx_logic

# The SystemVerilog as it stands, read by Yosys's built-in slang frontend (read_slang).
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DESIGN)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DESIGN)/constraint.sdc
# clk_word's period in the SDC (ps)
export ABC_CLOCK_PERIOD_IN_PS = 1000

# Synthesis at the slow corner (the platform's default is the fast one); placement, tree
# and routing repaired and reported at slow and fast together.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# ps: repair leaves some slack, as the flow's last slack and a fresh timer's differ by up
# to ~25 ps on a small block (signoff help closing, "Every kit")
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# A small floorplan for about 3000 cells.
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# One thread for every tool of the flow (the host is shared).
export NUM_CORES = 1
