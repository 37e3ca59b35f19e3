current_design logmap_sequencer

set period 6250

# cmp clocks only the trip latch and rises at most once a frame
create_clock -name clk -period $period [get_ports clk]
create_clock -name cmp -period $period [get_ports cmp]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]
set_output_delay 0 -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# clk and cmp are asynchronous, and en is asynchronous to both. Every
# crossing is bounded at 1% of a clock (62.5 ns, which moves a trip by at most
# 0.01 LSB) and has no hold check, because either order of the two edges
# gives a correct code and only the delay matters.
set crossing [expr {$period / 100.0}]
set_max_delay -ignore_clock_latency $crossing -from [get_clocks cmp] -to [get_clocks clk]
set_max_delay -ignore_clock_latency $crossing -from [get_clocks clk] -to [get_clocks cmp]
set_false_path -hold -from [get_clocks cmp] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks cmp]

# en releases every register at once, but all except the enable
# synchroniser hold their reset values until run rises. It is referred to
# clk only so that it counts as constrained, and the bound replaces that.
set_input_delay 0 -clock clk [get_ports en]
set_max_delay -ignore_clock_latency $crossing -from [get_ports en]
set_false_path -hold -from [get_ports en]
