Short comparator trip lost in HOLD
==================================

The sequencer first latched HOLD from the synchronised comparator output. A trip shorter than one clock (the comparator crossing and falling back, as noise or vo1 drifting back would make it) reached ``ios_out``, the control that steered I_os in the first build, directly but never the synchroniser, so I_os went back to the dump node and the count resumed. The sequencer testbench case with a 0.3-clock pulse on cmp in HOLD read 168 failed checks.

The first rising edge of cmp in each de-integration is now caught by a flop clocked by cmp itself and cleared while de-integration is off. Its output feeds the two-flop synchroniser in place of cmp, and a trip that is already present when de-integration starts is taken on that clock edge. The latch held ``ios_out`` in the first build. In the ratio scheme it takes the plate off lad_ref and raises ``clamp`` until de-integration ends. The same testbench passed every check after the change.

The check counts come from the sequencer testbench (tests/sequencer) in Icarus on the RTL of the first build.
