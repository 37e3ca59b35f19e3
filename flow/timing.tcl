read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design logmap_sequencer

set ::clock_tree_built 1
source $::env(SDC)
read_spef $::env(SPEF)

report_units
check_setup -verbose

# annotation
# Tie cells' spare outputs and the tree's dummy loads drive no net, so the
# SPEF cannot annotate them; they are listed apart.
report_parasitic_annotation -report_unannotated
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin direction] == "output" && [get_nets -quiet -of_objects $pin] in {"" NULL}} {
    puts "floating [get_full_name $pin]"
  }
}

report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4

puts "setup slack [format %.4f [worst_slack -max]]"
puts "hold slack [format %.4f [worst_slack -min]]"
