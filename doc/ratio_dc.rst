DC check of the ratio scheme
============================

The code is a ratio of charges through one transconductor. Every phase drives it with a step taken from the ladder of same-size pnps, so the tail, C_int and the linear range divide out, and auto-zero nulls the transconductor at zero input.

========================== ====== ============= ==============================
Phase                      vp     C_az plate    Transconductor input
========================== ====== ============= ==============================
Auto-zero, HOLD            Q_ref  lad_zero      0
Integrate, first 64 clocks Q_ref  lad_low       +V_M
Integrate, last 64 clocks  Q_in   lad_high      V_d - V_M
De-integrate               Q_ref  lad_ref       -V_N
========================== ====== ============= ==============================

The ladder currents are I0 = 5 nA for lad_zero, I0/14 for lad_low, 7 I0 for lad_ref and 14 I0 for lad_high, so V_M = U_T ln 14 and V_N = U_T ln 7 to first order, and code = 64 V_d / V_N. Every ratio is a count of identical pfets (see Ladder start-up).

``make dc-check`` (scripts/ratio_dc.py) estimates the five codes before any transient, and the distance from the best-fit logarithm over 61 currents spread evenly in ln(current) from 350 pA to 350 nA (range fit). For each process at 0, 27 and 70 C it finds the ladder levels and the diode voltages at the five currents from spice/bias.spice, the ladder diodes and the plate switches, sweeps the transconductor's output current against vm with vp on the reference diode and vo1 at its auto-zero level, and forms 64 I(V_M) + 64 I(V_d - V_M) over I(-V_N). No switch charge, capacitor or comparator enters, so the figures are a check of the scheme on the drawn curve and not codes.

Result
------

``make dc-check`` on the netlists of 2026-12-22 (ladder of W=4 um, L=10 um units, N = 7, pfet reference of four units), with the range fit from the same netlists on 2026-12-23:

======= ====== ===================================== ========= ========= =========================
Process Temp   Codes at 350 pA, 1.97, 11.1, 62.2,    Fit (LSB) Range fit V_M low, V_M high, V_N
        (C)    350 nA                                          (LSB)     (mV)
======= ====== ===================================== ========= ========= =========================
tt      0      13.7, 70.3, 129.0, 186.0, 238.1       2.22      3.77      64.6, 64.6, 47.7
tt      27     13.7, 70.0, 128.8, 186.1, 237.9       2.35      3.95      70.8, 71.0, 52.4
tt      70     13.2, 69.2, 128.1, 185.1, 236.2       2.59      4.37      80.5, 81.0, 59.7
ss      0      11.9, 68.6, 126.7, 182.0, 231.0       3.33      5.28      64.7, 64.6, 47.7
ss      27     12.7, 69.1, 127.6, 183.8, 233.8       2.96      4.89      70.9, 71.0, 52.4
ss      70     12.9, 68.9, 127.6, 184.2, 234.4       2.85      4.82      80.6, 81.0, 59.7
ff      0      14.9, 71.4, 130.5, 188.7, 243.0       1.72      2.63      64.5, 64.6, 47.6
ff      27     14.5, 70.7, 129.8, 187.9, 241.3       2.00      3.13      70.7, 71.0, 52.3
ff      70     13.4, 69.4, 128.3, 185.6, 237.1       2.48      4.12      80.4, 81.0, 59.7
======= ====== ===================================== ========= ========= =========================

The 11.1 nA code moves -0.88 LSB at tt, +0.95 LSB at ss and -2.13 LSB at ff from 0 to 70 C, against a limit of 4 LSB. The 350 nA code moves -1.92, +3.38 and -5.88 LSB. The transients of the tempco bench hold the converter to both rows.

Attempts on the drift
---------------------

Each line is a run of ``make dc-check`` (or of its first form, with a follower on the plate) on the netlist of that attempt.

=== ================================================================= ==================================
#   Transconductor and ladder                                         11.1 nA drift, 0 to 70 C (tt, ss, ff)
=== ================================================================= ==================================
1   first build's transconductor, M = 37, N = 10, follower on plate   -8.2, -4.2, -24.3 LSB
2   lvt nfet mirrors W=16 L=4, giving the vm-side input pfet room     -4.0, -3.2, -5.3 LSB
3   bump pair W=4 L=1, M = 14, N = 8, which straightens the curve     -1.7, -0.9, -2.6 LSB
4   as 3 with the plate driven by the ladder directly, L=20 ladder    -0.28, +0.59, -1.31 LSB
5   as 4 with the ladder of W=4 um, L=10 um units                     -1.81, -1.03, -2.69 LSB
6   as 5 with the pfet reference at four units in place of two        -0.78, +0.98, -1.97 LSB
7   as 6 with N = 7 in place of 8 (now)                               -0.88, +0.95, -2.13 LSB
=== ================================================================= ==================================

In the first attempt the vm-side input pfet was squeezed at 70 C during the first half of integration, and the bump-linearised curve was expansive between V_M and V_N. The second attempt gave the input pfet room and the third made the curve straight over the range of the steps. The follower was removed for its noise. The ladder's units were shortened from L=20 to L=10 um so that it starts within the power-up (see Ladder start-up), which cost about 1.4 LSB of the drift at every process. The fifth line's bias was then doubled so that every frame's auto-zero settles (see Auto-zero point moved by the boost), and N was lowered to 7 to put 350 nA near code 240.

Attempts on the full-scale drift
--------------------------------

The 350 nA code falls at 70 C on the fast process, where the second half of a full-scale integration drives the transconductor with V_d - V_M up to 4.6 U_T and its curve compresses, and it rises on the slow process. The tempco bench read 223 at 0 C and 217 at 70 C at fast_hot on attempt 6 of the table above (389.6 ppm/C against a limit of 300). With N = 7 the tempco bench of the CI run of 2026-12-23 (commit 4f55d11, drawn cells) read 237 at 0 C and 231 at 70 C there, 366.3 ppm/C, and 124.2 and 122.6 ppm/C at slow_cold and typical. Each line below is a run of ``make dc-check`` on a copy of the netlist with one change.

=== ================================================================= ====================================
#   Change from attempt 6                                             350 nA code, 0 to 70 C (tt, ss, ff)
=== ================================================================= ====================================
1   V_M at U_T ln 20 in both halves (lad_high 20 units, divider 10)   -1.67, +3.23, -5.28 LSB
2   pfet reference at eight units, twice the tail current             -1.25 at ff, +15.61 at ss
3   N = 7 (kept, for the codes)                                       -1.92, +3.38, -5.88 LSB
=== ================================================================= ====================================

No change moved ff without moving ss the other way. The row is a stretch row of the specification, so it is printed and gates nothing, and it stays on the pending list with its best transient figure.

Full-range linearity
--------------------

The real-number model's INL over the whole range misses its 4 LSB limit (doc/model.rst), and so does the DC estimate: its range fit is 3.95 LSB at tt and 27 C, 5.28 at ss and 0 C and 4.12 at ff and 70 C (first table). The distance is largest at the top codes. In the second half of integration the transconductor sees V_d - V_M, which runs from -62 to +125 mV at 27 C with V_M = U_T ln 14, so the full-scale end sits on the compressing part of the curve. A larger M centres that span. Each line below is a run of ``make dc-check`` on a copy of spice/bias.spice with lad_high at M units and the divider of lad_low at M/2 units (M = 14 is the netlist as drawn):

==== ================================= ============================================
M    Range fit (LSB), tt 27 C, ss 0 C,  11.1 nA code, 0 to 70 C (LSB), tt, ss, ff
     ff 70 C
==== ================================= ============================================
14   3.95, 5.28, 4.12                  -0.88, +0.95, -2.13
20   2.80, 4.19, 2.89                  -1.24, +0.79, -2.65
24   2.21, 3.63, 2.26                  -1.47, +0.70, -2.98
28   2.20, 3.14, 2.52                  -1.68, +0.61, -3.30
==== ================================= ============================================

The model's INL came out 0.9 to 1.4 LSB above the DC range fit at M = 14, so M = 24 or 28 would bring the model near 4.5 LSB at slow and 3.5 LSB elsewhere. The first half of integration then drives the transconductor at +V_M, up to 102 mV at 70 C, where its curve changes with temperature, and the 11.1 nA drift at ff grows from -2.13 to -3.30 LSB. With the netlist as drawn the transient tempco bench reads 3 LSB at fast_hot (CI run of commit d9b9914) for a DC estimate of -2.13, so M = 28 would leave the midscale drift row with little or no margin. Neither change has been drawn or simulated in transients, and model_inl stands open on the pending list.
