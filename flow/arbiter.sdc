# ============================================================================
# arbiter.sdc   Timing constraints of the arbiter
# ============================================================================

source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------- clock
# Every register is clocked by the falling edge of clk through a gate, and
# the gated nets stay clocks that the timer propagates through those gates.
create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ---------------------------------------------------------------- drivers and loads
# Each load is the gate drive's own input, 59 fF at a phase input with its
# level shifter, 13 fF at a conduction input and 20 fF at the select input
# (ngspice at tt), plus the top level's wire of 40 fF, or 60 fF for select.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports en]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {req_dig req_ana}]
set_load 0.100 [get_ports {phase_a phase_b}]
set_load 0.055 [get_ports {go_a go_b}]
set_load 0.080 [get_ports sel_dig]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---------------------------------------------------------------- requests
# The port budgets count from the mean clock arrival at the registers. Only
# the state gate's latch sees clk upright, so once the tree is built
# at_mean_arrival names its clock pin as the reference, and plain clk before.
set outside [at_mean_arrival clk]

# The comparators decide 3.2 ns after the rising edge at the slowest corner,
# buffer included, 1.8 ns before the falling edge that samples them. They
# can change at once after the rising edge.
set requests [get_ports {req_dig req_ana}]
set_input_delay {*}$outside -max 3.2 $requests
set_input_delay {*}$outside -min 0.0 $requests

# ---------------------------------------------------------------- outputs
# A pulse conducts from the output edge plus the drive delay until the next
# falling edge, so any delay here shortens it. The outputs must settle within
# 1.5 ns of the falling edge that launches them, no more than the gate drive's
# own budget, which is 8.5 ns before the next one. They may change at once.
set outputs [get_ports {phase_a phase_b go_a go_b sel_dig}]
set_output_delay {*}$outside -clock_fall -max 8.5 $outputs
set_output_delay {*}$outside -clock_fall -min 0.0 $outputs

# ---------------------------------------------------------------- reset
# en is asynchronous and changes away from the clock edges, so its paths are
# bounded rather than timed against clk. Every reset pin must see it within
# 2 ns, less than the 2.5 ns from a change midway between two edges to the
# next one, and no hold check applies.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
