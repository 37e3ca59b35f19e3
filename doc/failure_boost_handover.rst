Auto-zero point moved by the boost
==================================

In the first build, continuous conversion at 350 nA read a second code of 213 where the first code after enable read 222, at the typical corner with no change of input and C_couple at 2 pF (with 4 pF the second code after 1 uA read 217). The first 64 clocks of each frame's auto-zero ran the bias at 4x, and the transconductor's auto-zero point (vm minus vp, where its output sank I_os) was 122.5 mV at normal bias and 134.1 mV at 4x. The remaining 64 clocks at normal bias were 1.1 time constants of the follower loop (26 pF against about 70 nS), so about a third of the 12 mV step was still on C_az when integration started. Power-up ran 384 clocks at normal bias and settled fully, so only the first code was free of it.

The step came from the devices, not from the mirrors. A degenerated lvt pair driven by an ideal tail into fixed drains needed 6% more differential voltage for the same current split at twice the current, at every width and length tried (L of 0.35, 0.5, 1, 2 and 4 um). The following were tried at the typical corner:

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - Input pair and degeneration W=20 L=0.35 (flat gm/Id to 40 nA)
     - The step kept its size (12.6 mV, opposite sign)
   * - Transconductor devices and tail three times larger, 2x boost
     - Step 5.4 mV and time constant 21 clocks, but G_m three times larger clipped vo1, since the integrator swing is G_m V_d T_int / C_int (350 nA and 1 uA both read about 156)
   * - 2x boost with the original transconductor
     - 4 LSB after 1 uA, but 10 LSB after silence, since the slew is halved

The 4x boost was kept, and the project's recovery row stayed open.

Ratio scheme
------------

The ratio scheme removed I_os, but not the step. Operating points of the transconductor in unity feedback (vp on the reference diode at 250 pA, the bias of the time) put its auto-zero point 3.8 mV lower at tt, 27 C, 9.5 mV lower at ss, 0 C and 1.5 mV lower at ff, 70 C with the pfet reference boosted from two to eight units. The first whole-converter run of the ratio scheme with the ladder settled (typical, schematic) read first codes of 15, 67, 122, 177 and 226 and steady second codes of 24, 79, 138, 196 and 247. The held voltage on C_az was -70.46 mV at the end of the power-up auto-zero and -73.95 mV at the end of the next frame's, and 3.5 mV of residue on vm is both the offset and the 7% of gain that the second codes show.

Fix
---

The transconductor's auto-zero loop now settles within one auto-zero at the normal bias, so no in-range frame is boosted:

- The normal pfet reference was four units (10 nA; six units, 15 nA, since), which puts the loop's unity-gain frequency at 1084 Hz at typical (loops bench), a time constant near 23 clocks (854 Hz and about 30 clocks after the transconductor was redesigned for the top of the range, and 1238 Hz, about 21 clocks, with the reference at six units since; see Transconductor at the top of the range and Auto-zero after an over-range frame). Eight units gave 1962 Hz but bent the transconductor's curve, so that the DC check moved the 11.1 nA code 6.4 LSB from 0 to 70 C at ss.
- The boost (four more units) runs in the first 128 clocks of the power-up only.
- A frame that reads 0 leaves vo1 more than 150 mV below its auto-zero level after silence. Its auto-zero starts in HOLD, a few clocks after the count window opens, and has about 370 clocks at the normal bias. A first try boosted the first 32 clocks of the auto-zero after a frame that read 0 or over, and silence then 350 pA still read 15 against 12 at slow, 0 C (held voltage 1.2 mV from its settled value at the end of auto-zero).

With these changes the convert bench reads the same first and second codes within 1 LSB at every corner, and the second code after silence and after 1 uA within 1 LSB of the first code at slow, 0 C and fast, 70 C. The figures are in the README's results.

Runs
----

The first build's codes come from schematic simulations (two-frame runs through benches/converter.py at the typical corner), and its auto-zero points from operating points of its core. The ratio scheme's codes come from the convert bench (``signoff sim signoff/logmap.toml convert``) on 2026-12-22, on the schematic at typical and on the drawn cells at the other corners, and one silence run at slow, 0 C rerun with its nodes written out.
