Linear range not proportional to temperature
============================================

In the first build the 11.1 nA code read 106 at 0 C, 113 at 27 C and 120 at 70 C at the typical process and supply (tempco bench), and 350 nA read 207, 222 and 236. The gain rose about 13% over the range, against a drift limit of 4 LSB at mid-scale.

The diode voltage is proportional to temperature as expected. V_d between 350 nA and 250 pA is 178.3, 195.8 and 223.3 mV at 0, 27 and 70 C (ratio 1.252 against 1.256). The transconductor's linear range is not. The differential voltage that sets a fixed fraction of its output grows only 10 to 14% from 0 to 70 C, where U_T grows 26%. A bare degenerated pair shows the same with lvt or standard pfet degeneration and with L from 0.35 to 4 um, so the cause is the subthreshold slope of the kit's models, which falls with temperature. The first build's code, which went as V_d / V_L, therefore rose with temperature.

No degeneration within the first build's scheme gave a linear range proportional to temperature.

Fix
---

The code is now a ratio of PTAT voltages through the same transconductor. Each phase drives it with a step from a ladder of same-size W0p68L0p68 pnps at current ratios from one source (+V_M and V_d - V_M in the two halves of integration, -V_N in de-integration), so V_L divides out to first order. What is left is the curvature of the transfer between V_M and V_N and the room of the input devices at 70 C. The tempco bench holds the result at every corner, and the mid-scale drift row stays open until it passes.

The codes here come from the tempco bench on the first build's schematic, before its last I_os trim (a CI run on the last netlist of the first build read 13 LSB of drift at typical). The diode voltages and linear ranges come from DC sweeps of the diode pair and of a bare degenerated pair on the schematic.
