# the flow's synthesis reads clk_period by this name, in ns
set clk_period 1000.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# bench ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk [all_inputs -no_clocks]
set_input_delay -min 0.0 -clock clk [all_inputs -no_clocks]
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# rst_n meets the sequencer's own reset synchroniser, which releases every other register on the
# clock, so the port itself is untimed. A new input is timed as synchronous until it is listed below.
set_false_path -from [get_ports rst_n]

# these inputs change at any time and meet a two-flop synchroniser first. Their hold check is false,
# and the wire to the first stage is held to 2 % of the period so that the pair keeps nearly the
# whole cycle to resolve.
set asynchronous_inputs [get_ports {pd bias_ok overload vdda_ok}]
set_input_delay 0.0 -clock clk $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
set_max_delay [expr {0.02 * $clk_period}] -ignore_clock_latency -from $asynchronous_inputs
