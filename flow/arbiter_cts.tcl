# ============================================================================
# arbiter_cts.tcl   Timing repair once the clock tree is built
# ============================================================================

# The port budgets count from the clock arrival at the registers, which is
# known only now, so the constraints are read again before the repair. The
# flow has dropped SDC_FILE by this step and passes the path as ARBITER_SDC.
set ::clock_tree_built 1
read_sdc $::env(ARBITER_SDC)
repair_timing_helper
detailed_placement
