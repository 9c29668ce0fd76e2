# ------------------------------------------------------------------------------
# cal_logic.sdc    constraints of cal_logic: 1 MHz on clk
# ------------------------------------------------------------------------------
# rst_n, test_en and test_code are synchronised inside and cmp comes from
# the latch, so every port simply gets 20 % of the period outside.

set clk_period 1000.0
set io_pct     0.2

create_clock -name clk -period $clk_period [get_ports clk]

# propagated once the tree is built
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

set cal_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $cal_inputs
set_load 0.010 [all_outputs]

set_input_delay  [expr {$clk_period * $io_pct}] -clock clk $cal_inputs
set_output_delay [expr {$clk_period * $io_pct}] -clock clk [all_outputs]

# 5 % on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05
