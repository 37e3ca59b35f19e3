Auto-zero after an over-range frame
===================================

With the transconductor redesigned for the top of the range (Transconductor at the top of the range), the convert bench at slow_cold read a second code of 235 at 350 nA after a frame at 1 uA, where the first code at 350 nA read 239: 4 LSB against the recovery row's 1 LSB. The code after silence, the codes at every test current, the tail (6.906 U_T) and the fit (0.99 LSB) held in the same run (``signoff sim signoff/logmap.toml convert --corner slow_cold``, 2026-12-23, pfet reference at four units).

Cause
-----

The stronger bump lowered G_m from 189 to 152 nS at typical, so the transconductor's auto-zero loop crossed over at 854 Hz (loops bench at typical), a time constant near 30 clocks, and near 33 at slow, 0 C. A frame at 1 uA is over-range: its count window closes with no trip, and vo1 is still above the comparator's level when auto-zero begins. A frame that trips starts auto-zero with vo1 at the level.

Two transients of the convert bench's decks at slow_cold, rerun with vo1 and cin saved (the overload case and the steady 350 nA case), show it:

=============================================== =================== ===================
vo1 at slow_cold                                after 1 uA          steady at 350 nA
=============================================== =================== ===================
end of de-integration (edge 898)                625.7 mV            591.3 mV
62 clocks into auto-zero (edge 960)             597.2 mV            593.7 mV
end of auto-zero (edge 1025.5)                  594.46 mV           593.97 mV
=============================================== =================== ===================

vo1 starts auto-zero 34 mV above the level, and the difference decays with a time constant of about 33 clocks, to 0.49 mV when az opens. That residue sits on C_az as an input offset of the next frame, and 0.49 mV against V_N = 47.7 mV is about 4 LSB at 350 nA. The comparator's stored level differed by 0.07 mV between the two runs, so the comparator is not the cause.

Fix
---

More G_m in the loop: the pfet reference went from four to six units, so every pbias mirror runs 1.5 times its current (the transconductor's tail 60 nA, the comparator's 30 nA). The same two decks with the reference raised by an ideal 2.5 nA a unit read:

=============================== =============== ================ ==================
Pfet reference                  after 1 uA      first at 350 nA  vo1 residue
=============================== =============== ================ ==================
four units (before)             235             239              0.49 mV
five units                      236             239              0.25 mV
six units                       237             238              0.12 mV
=============================== =============== ================ ==================

The DC check with six units keeps the range fit within 0.68 LSB and the 11.1 nA drift within 0.98 LSB at all nine points, and the tail at 131 mV, 5.55 U_T, at ss, 0 C (DC check of the ratio scheme, line 32 of Attempts on the top of the range). The loops bench (``signoff sim signoff/logmap.toml loops --corner typical,slow_cold,fast_hot``, drawn bias with six units) reads the transconductor's loop at 1238, 1122 and 1346 Hz, a time constant of 20.6 clocks at typical and 22.7 at slow_cold, with 91.3 to 91.4 degrees of phase margin. The bias block was redrawn with the two further units (``scripts/layout_check.sh bias``: Magic DRC 0, KLayout 0, LVS match). On the drawn cells with six units, ``signoff sim signoff/logmap.toml convert`` read a recovery of 1 LSB at slow_cold (237 after 1 uA against a first code of 238, 12 after silence against 12) and at fast_hot (236 against 237, 10 against 10), the tail at 5.534 and 43.2 U_T, and the first code equal to the steady code at both. The model bench met every model row at the three corners (Real-number model of the converter, Results). The CI run of commit 173638a (2026-12-24) read a recovery of 1 LSB and a first code equal to the steady code at all three corners, and the tail at 25.3, 5.53 and 43.2 U_T at typical, slow_cold and fast_hot.

A sequencer that keeps an over-range frame de-integrating into auto-zero until the trip would remove the cause rather than settle it faster; it is not built.
