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

Fix
---

The ratio scheme removed the cause. I_os is gone, and the transconductor is auto-zeroed at zero differential input, where its balance point does not depend on the tail current apart from mismatch. The ladder that sets the plate levels hangs on the unboosted nbias, so the end of the boost does not step the plate either. The boost still covers the first 64 clocks of each frame's auto-zero.

The convert bench reads the second code after silence and after 1 uA (recovery_lsb) on the current netlist. No figure of the ratio scheme is recorded in this note.

Runs
----

The codes come from schematic simulations of the first build (two-frame runs through benches/converter.py at the typical corner), and the auto-zero points from operating points of its core.
