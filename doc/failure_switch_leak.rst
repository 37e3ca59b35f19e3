Auto-zero switches leaking at 70 C
==================================

In the first build the offset bench missed its 0.35 mV row at fast, 70 C in about a third of its 20 mismatch samples. Both stored voltages leaked through their off switches, which are minimum transmission gates (W=0.42 L=0.15).

- cin: after az_cmp opened, the ota node swung toward a rail and the off az_cmp gate leaked into cin, mostly through the channel of its pfet. With C_couple at 2 pF, cin moved about 1 mV over 224 clocks without mismatch.
- vm: after az opened, vm first stepped down 80 uV (the switch's charge) and then crept back toward vo1 with a time constant near 30 clocks, so the off az gate conducted about 1/(47 GOhm) with no voltage across it. The bench read the drift of vo1 that this caused as a transconductor residual of 0.13 to 0.18 mV at every sample. During integration, when vo1 is up to 0.6 V away from vm, the same path moves vm further.

C_couple was raised to 4 pF, which halves the drift of cin and the switch's charge on it. The failing samples at fast, 70 C fell from 13 to 9 of 20 (CI run on the 4 pF netlist). Doubling C_az to 8 pF halved the step and the creep of vm, but the bench's transconductor residual did not fall, so the creep of vo1 had a further source that was not found. Switches with a lower off conductance (longer channels with a compensating dummy, or a T switch whose middle node is held near the stored voltage) were the next step, and the offset row stayed open.

The ratio scheme kept C_couple at 4 pF, C_az at 4 pF and the minimum switches. Its offset bench reads the held voltage over a full-scale frame that de-integrates vo1 back near its auto-zero level (frame_mv), and the movement of the held voltage over the last 128 clocks of auto-zero (settle_uv).

Cause
-----

The leak was the simulator's. ngspice puts gmin (1 pS by default) across every junction, and the open az switch then sinks 0.60 pA from vm at 0.6 V whatever vo1 is, at 27 C and at 70 C alike (an operating point of the switch alone at tt, 27 C and ff, 70 C). On C_az this moves the held voltage about 0.2 mV a millisecond. With gmin at 1e-15 S the same operating points give -4.3 fA at 27 C and +3.0 fA at 70 C, which is the kit's junction leakage. A leak that does not grow with temperature was the sign.

The offset bench now sets gmin to 1e-15 S. Two mismatch samples at typical then read a residual of 0.13 and 0.16 mV (frame_mv 0.041 mV), where the default gmin gave 0.50 and 0.52 mV (frame_mv 0.38 and 0.40 mV, with a de-integration of 221 clocks that left vo1 48 to 55 mV low) on the same drawn cells (``signoff sim signoff/logmap.toml offset --corner typical --samples 2``, 2026-12-22). The converter benches keep the default gmin, so their codes carry the same 0.6 pA on vm in every frame.

The first build's figures here come from the offset bench on its schematic (signoff runs at fast, 70 C), and the waveforms of vm and vo1 from one of its samples rerun with the nodes written out.
