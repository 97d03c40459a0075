# ============================================================================
# arbiter_synth.tcl   Yosys mapping of the arbiter to kit cells
# ============================================================================

yosys -import

set sources  $::env(ARBITER_SOURCES)
set liberty  $::env(ARBITER_LIBERTY)
set netlist  $::env(ARBITER_NETLIST)
set stats    $::env(ARBITER_STATS)

# ---------------------------------------------------------------- read
read_slang {*}$sources --top arbiter

# ---------------------------------------------------------------- map
# dfflibmap gives every falling-edge flip-flop a clock inverter of its
# own. opt merges them into one, as the kit's flow script does.
synth -top arbiter -flatten
dfflibmap -liberty $liberty
opt
abc -liberty $liberty
opt_clean

# ---------------------------------------------------------------- write
# The netlist is renamed so that the testbench can hold it beside the RTL.
# Tcl's own rename shadows the Yosys command, so it is called explicitly.
tee -q -o $stats stat -json -liberty $liberty
yosys rename arbiter arbiter_cells
write_verilog -noattr $netlist
