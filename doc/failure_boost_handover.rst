Auto-zero point moved by the boost
==================================

In continuous conversion at 350 nA the second code read 213 where the first code after enable read 222, at the typical corner with no change of input and C_couple at 2 pF (with 4 pF the second code after 1 uA reads 217). The first 64 clocks of each frame's auto-zero run the bias at 4x, and the transconductor's auto-zero point (vm minus vp, where its output sinks I_os) is 122.5 mV at normal bias and 134.1 mV at 4x. The remaining 64 clocks at normal bias are 1.1 time constants of the follower loop (26 pF against about 70 nS), so about a third of the 12 mV step is still on C_az when integration starts. Power-up runs 384 clocks at normal bias and settles fully, so only the first code is free of it.

The step comes from the devices, not from the mirrors. A degenerated lvt pair driven by an ideal tail into fixed drains needs 6% more differential voltage for the same current split at twice the current, at every width and length tried (L of 0.35, 0.5, 1, 2 and 4 um). The following were tried at the typical corner:

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - Input pair and degeneration W=20 L=0.35 (flat gm/Id to 40 nA)
     - The step kept its size (12.6 mV, opposite sign)
   * - Transconductor devices and tail three times larger, 2x boost
     - Step 5.4 mV and time constant 21 clocks, but G_m three times larger clips vo1, since the integrator swing is G_m V_d T_int / C_int (350 nA and 1 uA both read about 156)
   * - 2x boost with the original transconductor
     - 4 LSB after 1 uA, but 10 LSB after silence, since the slew is halved

The 4x boost is kept, and the project's recovery row stays open. A fix needs the follower loop to settle faster than the integrator capacitance allows, or a boost that leaves the transconductor's operating point unchanged.

The codes here come from schematic simulations of the whole converter (two-frame runs through benches/converter.py at the typical corner), and the auto-zero points from operating points of the core on the schematic.
