# Test cases

`sequencer_report_power.txt` is generated. It is the OpenSTA power report that `benches/power.py` produced at the typical corner (through `scripts/sequencer_synth.tcl`, `scripts/sequencer_activity.sv` and `scripts/sequencer_power.tcl`), kept unchanged so that the report parser is tested on real tool output.

The `linearity_*.txt` records are written by hand, one fault each (an unparsed line, a code out of range, a non-number, one sweep, a truncated sweep, a grid that is not uniform in ln current, swapped directions), beside one good record, to test the parser of `model/linearity.py`. The ramps that test its figures are generated in `tests/test_linearity.py`.

`datasheet_values.csv` is written by hand in the form of signoff's `spec/values.csv`, to test `scripts/datasheet.py`.

`flow_timing_slow.txt` and `flow_timing_fast.txt` are excerpts of OpenSTA reports written by `benches/flow.py` on the routed sequencer, and `flow_route.txt` holds the detailed router's violation lines of its log; they test the flow bench's parser on real tool output. `reset_vvp.txt` is a log of the reset testbench run by `benches/reset.py`. `reset_planted.sv` and `reset_broken_netlist.v` are written by hand for the reset bench's tests: one plants unknown outputs, the other does not compile.
