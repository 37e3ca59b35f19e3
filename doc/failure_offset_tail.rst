Comparator trip moved by the az_cmp switch's leak
=================================================

The comparator is auto-zeroed by az_cmp, which closes ota onto cin and leaves the OTA's offset on C_couple. Once az_cmp opens, ota is the output of an open-loop OTA: it sits near vss while vo1, and with it cin, is above its auto-zero level, and near the tail while vo1 is below. The az_cmp switch was a minimum tgate (W=0.42 L=0.15) straight from ota to cin, so for the whole wait between auto-zero and the trip its nfet held cin's 0.4 V with its gate and source at vss.

Symptom
-------

The row offset_after_autozero (at most 0.35 mV) missed at fast_hot in sample 13 of 20, 0.597 mV, in the CI run of commit 173638a and again in ``signoff sim signoff/logmap.toml offset --corner fast_hot --samples 20`` on the tree of commit a82a872 with uncommitted changes (2026-12-24), where 0.344 mV of it was the comparator part (comparator_mv). The other samples and every sample at slow_cold held. The 200-sample record had nine such samples at fast_hot, all with a positive comparator part (Offset over 200 mismatch samples).

comparator_mv is vo1 at the trip less vo1 at the end of auto-zero, divided by the integrator's gain, on a slow fall of vo1. A positive value is an early trip, with vo1 still above its auto-zero level when cmp rose.

Cause
-----

The deck that ``signoff sim signoff/logmap.toml offset --corner fast_hot --samples 20`` wrote for sample 13 was copied and rerun in ngspice with changes (2026-12-24, the tree of commit a82a872 with uncommitted changes, extracted core). A 0 V source in series with the switch on its cin side read 7.34 pA out of cin on average from the start of HOLD to the trip, 11.9 fC in all, with ota at 0.09 V and cin at 0.42 V on average over that time. On C_couple (4 pF) that charge is 3.0 mV at cin, and the integrator's gain of 9.47 refers it to 0.31 mV at the input, against the 0.344 mV that the bench read. Charge leaving cin lowers it as a falling vo1 does, so the comparator tripped early.

In a second copy an ideal switch in series opened 2 us after az_cmp, so the switch's charge at opening still reached cin and its leak afterwards did not. The comparator part fell to 0.026 mV and the residual to 0.281 mV.

The leak is the subthreshold current of one off nfet with 0.4 V across it, which grows exponentially as the device's threshold falls, and ota stays low for the whole wait, so the leak has one sign. The result is a one-sided, log-normal tail that is largest at fast, 70 C. An earlier note put the leak of the same switch down to gmin (Auto-zero switches leaking at 70 C). gmin was one leak on vm, and this one remained on cin.

Fix
---

The az_cmp switch is now ``tswitch`` (spice/switches.spice), two tgates in series whose middle node is held at pbias while the switch is open.

====== ========= ====================================================
Port   Direction Function
====== ========= ====================================================
a      analog    ota
b      analog    cin, the side that must not leak
ctl    input     az_cmp, high closes a to b
hold   analog    pbias, the level of the middle node while open
vdda   supply    analog supply
vss    supply    ground
====== ========= ====================================================

With the switch open, the inner nfet's source is cin or the middle node, both near 0.4 V or more above its gate, and the inner pfet has its gate above both of its terminals, so both are off well beyond a threshold. The outer pair leaks from pbias instead, a diode-connected node carrying 15 nA. The hold device is a pfet gated by az_cmp itself. It conducts only once az_cmp has fallen a threshold below pbias, near where the series nfets turn off, so pbias has no lasting path to cin while the switch opens. With cin near 0.4 V the pfets of the series pairs hardly conduct in auto-zero, so the switch closes the loop through its two nfets in series.

The cell is drawn under the comparator in place of the tgate, its hold port taken to the pbias wire on met3 (Drawn analog core).

Results
-------

With the inner pair and the hold pfet added at the end of the same sample-13 deck, so that every other device keeps its mismatch draw, the current through the inner switch averaged 0.097 pA into cin, the comparator part read 0.029 mV and the residual 0.285 mV. On the present circuit, whose transconductor and bias differ from those of the 200-sample record, the seeds of that record's nine misses read residuals of at most 0.27 mV both before and after.

In the bench as signed off the new devices shift the random draws of every device after them, so a sample number denotes other silicon after the change. The offset bench's runs before and after the change are tabled in Offset over 200 mismatch samples, under Runs on the present circuit.

The convert bench at fast_hot read the same codes before and after the change at every test current, 237 first and second at 350 nA, and the one difference was the frame back at 350 nA after a frame of 1 uA, which read 236 before and 237 after, so recovery moved from 1 LSB to 0 (``signoff sim signoff/logmap.toml convert --corner fast_hot`` on the tree of commit a82a872 with uncommitted changes and on a copy of it with the tgate and its layout put back, 2026-12-24). Codes are whole counts, so the shift of about 0.2 LSB that the leak was estimated to cause at 350 nA shows only where a code lies near a step.

On the comparator bench the auto-zero level of cin stayed at 0.4378, 0.4837 and 0.3749 V at typical, slow_cold and fast_hot. The trip level after the bench's second auto-zero moved from 0.486, 0.265 and 0.747 mV of vo1 to 0.555, 0.285 and 0.842 mV, which the integrator's gain of 8 to 10 refers to under 0.01 mV at the input (``signoff sim signoff/logmap.toml comparator --corner typical,slow_cold,fast_hot`` before and after the change, both with the bias of the bias block, 2026-12-24).

The loops and noise benches after the change, on the drawn core:

============== ============================= =================================
Corner         comparator_loop_margin (deg)  autozero_noise, comparator part
                                             at the input (uV)
============== ============================= =================================
typical        90.27                         68.59, 15.07
slow_cold      90.90                         64.32, 15.97
fast_hot       88.40                         73.47, 14.60
============== ============================= =================================

The transconductor's loop read 91.33 to 91.40 deg. The loops bench closes the comparator's loop through a transmission gate of its own, so its margin does not include the second pass pair. The runs were ``signoff sim signoff/logmap.toml loops --corner typical,slow_cold,fast_hot`` and the same for the noise bench, on 2026-12-24, on the tree of commit a82a872 with uncommitted changes.
