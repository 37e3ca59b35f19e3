Comparator input pair out of its common-mode range
==================================================

The first comparator had an nfet input pair. Its auto-zero level (the replica inverter's threshold) settled near 0.38 V, so the tail node sat at 20 mV and the tail devices were in triode. On the comparator testbench at the typical corner the first de-integration ramp crossed the auto-zero level by 22 mV without a trip, and the replica node kept drifting for a millisecond after the bias came up because both replica devices were starved from either side.

The input pair was changed to pfet, with an nfet mirror, and the gain stage to an nfet against one pfet bias unit. Its replica is one pfet unit into an nfet diode, so the replica, the mirror node and the gain stage's threshold are the same gate voltage at the same current density. The auto-zero level became 0.42 V, which leaves room for vo1 to move 0.6 V either way at 1.62 V. The narrow gain-stage gate keeps the ``ota`` node small. On the same testbench the trip then came 4.5 us after the ramp crossed the auto-zero level (under one clock), with 12.5 nA from vdda. The comparator has kept this topology since, with a gain-stage enable and a clamp added for auto-zero, power-down and HOLD.

The figures here come from the comparator testbench of that time (benches/comparator.sp, since rebuilt on the kit's switches and capacitors) at the typical corner, on the schematic.
