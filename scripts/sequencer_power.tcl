read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design logmap_sequencer

create_clock -name clk -period 6250 [get_ports clk]
set_input_transition 0.1 [all_inputs]
# each output drives one kit buffer
set_load 0.005 [all_outputs]

read_vcd -scope sequencer_activity/dut $::env(VCD)
report_power -digits 4
