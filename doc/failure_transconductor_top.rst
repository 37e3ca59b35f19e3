Transconductor at the top of the range
======================================

The model's INL over the whole range missed its limit (4.8 to 6.2 LSB against 4), and the top codes of steady transistor conversions stepped 4 LSB per equal current ratio where the rest of the range stepped 5. The DC check took the transconductor's curve with vp on the reference diode in every phase, so it could not see the cause, which sits in the second half of a full-scale integration: the largest input (V_d - V_M, up to 125 mV at 27 C) at the highest common mode (vp on the input diode, 763 mV at slow, 0 C).

Cause
-----

Once the DC check took every phase at its own gate voltages, three faults showed:

- The tail had 107 mV of V_SD at slow, 1.62 V, 0 C (4.55 U_T), and the 350 nA code lost 1.3 LSB to it.
- The output mirrors ran at 3 to 5 U_T of V_DS under standard-Vt cascodes, so each lost 1 to 5% of its current, differently in each phase and at each temperature.
- The bump was a single series stack, which is not symmetric in its two gates. It added an even-order term, so the curve sat 3% below the straight line at -V_N and on it at +V_M.

Fix
---

The input pair and the degeneration went from W=8 to W=12, which lowers the stack and leaves the tail 163 mV (6.93 U_T) at slow, 0 C. Both cascodes are lvt devices against standard-Vt bias diodes, so the nfet mirror keeps 7 to 9 U_T and the pfet mirror 12 to 21 U_T. The bump is two series stacks with their gates crossed, each W=14 L=1. The DC check's range fit is now 0.10 to 0.70 LSB at the nine points, from 3.70 to 5.62 LSB before. The attempts, the device facts and the full table are under DC check of the ratio scheme.

The stronger bump lowers G_m from 189 to 152 nS at typical, and the transconductor's auto-zero loop crosses over at 854 Hz in place of 1084 Hz (loops bench at typical), so its time constant grows from about 23 to about 30 clocks. At that G_m the auto-zero after a frame at 1 uA left 4 LSB at slow_cold, and the pfet reference went from four to six units, which puts the loop at 1238 Hz at typical (Auto-zero after an over-range frame). The recovery and first-code rows of the convert bench hold the converter to that.
