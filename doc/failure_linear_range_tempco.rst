Linear range not proportional to temperature
============================================

The 11.1 nA code reads 106 at 0 C, 113 at 27 C and 120 at 70 C at the typical process and supply (tempco bench), and 350 nA reads 207, 222 and 236. The gain rises about 13% over the range, against a drift limit of 4 LSB at mid-scale.

The diode voltage is proportional to temperature as expected: V_d between 350 nA and 250 pA is 178.3, 195.8 and 223.3 mV at 0, 27 and 70 C (ratio 1.252 against 1.256). The transconductor's linear range is not. The differential voltage that sets a fixed fraction of its output grows only 10 to 14% from 0 to 70 C, where U_T grows 26%. A bare degenerated pair shows the same with lvt or standard pfet degeneration and with L from 0.35 to 4 um, so the cause is the subthreshold slope of the kit's models, which falls with temperature. The code, which goes as V_d / V_L, therefore rises with temperature.

No fix is in the design yet. The mid-scale drift row is open with this reason.

The codes here come from the tempco bench on the schematic, on the netlist before the last I_os trim (the CI run on the current netlist reads 13 LSB of drift at typical). The diode voltages and linear ranges come from DC sweeps of the diode pair and of a bare degenerated pair on the schematic.
