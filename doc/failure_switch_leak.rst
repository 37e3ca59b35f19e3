Auto-zero switches leaking at 70 C
==================================

At fast, 70 C the offset bench misses its 0.35 mV row in about a third of its 20 mismatch samples. Both stored voltages leak through their off switches, which are minimum transmission gates (W=0.42 L=0.15).

- cin: after az_cmp opens, the ota node swings toward a rail and the off az_cmp gate leaks into cin, mostly through the channel of its pfet. With C_couple at 2 pF, cin moved about 1 mV over 224 clocks without mismatch.
- vm: after az opens, vm first steps down 80 uV (the switch's charge) and then creeps back toward vo1 with a time constant near 30 clocks, so the off az gate conducts about 1/(47 GOhm) with no voltage across it. The drift of vo1 that this causes is read by the bench as a transconductor residual of 0.13 to 0.18 mV at every sample. During integration, when vo1 is up to 0.6 V away from vm, the same path will move vm further.

C_couple is now 4 pF, which halves the drift of cin and the switch's charge on it. The failing samples at fast, 70 C fell from 13 to 9 of 20 (CI run on the 4 pF netlist). Doubling C_az to 8 pF halved the step and the creep of vm, but the bench's transconductor residual did not fall, so the creep of vo1 has a further source that was not found. Switches with a lower off conductance (longer channels with a compensating dummy, or a T switch whose middle node is held near the stored voltage) are the next step, and the offset row stays open.

The figures here come from the offset bench on the schematic (signoff runs at fast, 70 C), and the waveforms of vm and vo1 from one of its samples rerun with the nodes written out.
