# ============================================================================
# config.mk   OpenROAD flow settings of the arbiter
# ============================================================================

export DESIGN_NAME     = arbiter
export DESIGN_NICKNAME = arbiter
export PLATFORM        = ihp-sg13g2

ARBITER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ---------------------------------------------------------------- sources
export VERILOG_FILES      = $(ARBITER_FLOW)/../rtl/arbiter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ARBITER_FLOW)/arbiter.sdc

# ---------------------------------------------------------------- corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---------------------------------------------------------------- floorplan
# The platform's power ring needs a core of 100 um or more, 20 um inside the
# die, although the cells take less than half of it.
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.65

# The platform's fastroute script is replaced by a layer adjustment of 0.3,
# which goes with the tracks of arbiter_tracks.tcl.
export MAKE_TRACKS              = $(ARBITER_FLOW)/arbiter_tracks.tcl
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The port budgets follow the clock arrival, so the repair after the tree is
# built runs in arbiter_cts.tcl, with the constraints read again. The flow
# drops SDC_FILE before that step, and ARBITER_SDC carries the path.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ARBITER_FLOW)/arbiter_cts.tcl
export ARBITER_SDC            = $(SDC_FILE)

# ---------------------------------------------------------------- repair
# The latch of the state gate borrows time and always shows zero setup slack,
# below the setup margin, so every setup repair ends with warning RSZ-0062
# on its D pin. The margin still holds for every other endpoint.
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.1

# ---------------------------------------------------------------- route
# Decap cells break the kit's rule M1.b, so the rows are filled with fill
# cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED    = 1

# ---------------------------------------------------------------- reports
export POST_FINAL_REPORT_TCL = $(ARBITER_FLOW)/arbiter_final.tcl
