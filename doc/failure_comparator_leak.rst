Stored comparator threshold leaking at 70 C
===========================================

At fast, 70 C the comparator's part of the offset bench's residual reached -0.36 mV without mismatch, and with mismatch 13 of 20 samples missed the 0.35 mV row. After az_cmp opens, the ota node swings toward a rail and the off az_cmp transmission gate (W=0.42 L=0.15) leaks into cin, mostly through the channel of its pfet. cin moved about 1 mV over 224 clocks with C_couple at 2 pF.

C_couple is now 4 pF, which halves the drift and the switch's charge kick on cin. The failing samples at fast, 70 C fell from 13 to 9 of 20, and the row stays open. A switch whose off leakage is cut by a driven middle node is the next step.
