# ============================================================================
# seq.sdc  Sequencer timing constraints
# ============================================================================

current_design seq

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set period 100.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {clk rst_n lp}]
set_load 0.01 [get_ports {en_bias en_main en_warm en_nic rdy idle}]

# rst_n is released asynchronously and only reaches the two synchroniser
# flops, whose first stage may go metastable. The release keeps a bound on
# its wire instead of a recovery check, and the assertion needs no hold.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# lp is asynchronous and reaches only the first flop of its synchroniser,
# so its wire is bounded in the same way.
set_input_delay 0.0 -clock clk [get_ports lp]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports lp]
set_false_path -hold -from [get_ports lp]

# The enables feed static always-on clamps and idle the clock gate's latch,
# which is transparent while the clock is low, so all are budgeted at a
# tenth of the period.
set_output_delay -max [expr {0.1 * $period}] -clock clk [get_ports {en_bias en_main en_warm en_nic rdy idle}]
set_output_delay -min 0.0 -clock clk [get_ports {en_bias en_main en_warm en_nic rdy idle}]

set_max_transition 1.5 [current_design]
