# ============================================================================
# arbiter_power.tcl   OpenSTA power of the mapped arbiter
# ============================================================================

set liberty  $::env(ARBITER_LIBERTY)
set netlist  $::env(ARBITER_NETLIST)
set vcd      $::env(ARBITER_VCD)
set scope    $::env(ARBITER_SCOPE)
set report   $::env(ARBITER_REPORT)

# ---------------------------------------------------------------- design
read_liberty $liberty
read_verilog $netlist
link_design arbiter_cells

create_clock -name clk -period 10 [get_ports clk]

# ---------------------------------------------------------------- activity
read_vcd -scope $scope $vcd

# ---------------------------------------------------------------- report
report_power -digits 4 > $report
