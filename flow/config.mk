# ------------------------------------------------------------------------------
# config.mk              minrot logic in the stock sky130hd flow
# ------------------------------------------------------------------------------

MINROT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# ---- design ---------------------------------------------------------------------
export DESIGN_NAME        = minrot_logic
export DESIGN_NICKNAME    = minrot_logic
export PLATFORM           = sky130hd
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(MINROT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(MINROT_ROOT)/flow/constraint.sdc

# The platform's adder map builds every adder as a ripple of full-adder cells,
# which left the calibration arithmetic 8 ns over the slow corner's cycle.
# Without it ABC restructures the carry chains.
export ADDER_MAP_FILE    :=

# SDC_FILE is unset by the clock tree step, so the post-tree script reads
# the constraints under a name of its own.
export MINROT_SDC_FILE    = $(SDC_FILE)

# ---- corners repaired by the flow -----------------------------------------------
LIBERTY_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan and placement ----------------------------------------------------
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export CORE_ASPECT_RATIO  = 1

# One free site on either side of each cell. Pin access then works on short
# groups of cells instead of long abutted rows, which took it from 5 to 7 CPU
# minutes a run to 3 to 4.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ---- routing --------------------------------------------------------------------
export FASTROUTE_TCL      = $(MINROT_ROOT)/flow/fastroute.tcl

# ---- timing repair --------------------------------------------------------------
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# Repair after the tree runs from post_cts.tcl, where the constraints are read
# again with propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(MINROT_ROOT)/flow/post_cts.tcl

# ---- run ------------------------------------------------------------------------
# The bench times the routed design itself, so the flow's own reports at each
# stage are skipped.
export SKIP_REPORT_METRICS = 1
export NUM_CORES         ?= 1
