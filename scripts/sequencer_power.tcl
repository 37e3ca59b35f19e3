read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design logmap_sequencer

create_clock -name clk -period 6250 [get_ports clk]
set_input_transition 0.1 [all_inputs]
# each output drives one kit buffer
set_load 0.005 [all_outputs]
read_spef $::env(SPEF)

# annotation
# Tie cells' spare outputs and the tree's dummy loads drive no net, so the
# SPEF cannot annotate them; they are listed apart.
report_parasitic_annotation -report_unannotated
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin direction] == "output" && [get_nets -quiet -of_objects $pin] in {"" NULL}} {
    puts "floating [get_full_name $pin]"
  }
}

read_vcd -scope sequencer_activity/dut $::env(VCD)
report_power -digits 4
