# Test cases

`sequencer_report_power.txt` is generated. It is the OpenSTA power report that `benches/power.py` produced at the typical corner (through `scripts/sequencer_synth.tcl`, `scripts/sequencer_activity.sv` and `scripts/sequencer_power.tcl`), kept unchanged so that the report parser is tested on real tool output.
