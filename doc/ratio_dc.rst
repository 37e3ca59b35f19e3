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

``make dc-check`` (scripts/ratio_dc.py) estimates the five codes before any transient, and the distance from the best-fit logarithm over 61 currents spread evenly in ln(current) from 350 pA to 350 nA (range fit). For each process at 0, 27 and 70 C, with vdda at 1.8 V for tt, 1.62 V for ss and 1.98 V for ff, it finds the ladder levels from spice/bias.spice and the ladder diodes, the diode voltages at every input current, and the auto-zero level of a copy of the transconductor in unity feedback with vp on the reference diode. Each phase then drives a copy of its own at that phase's gate voltages, with vo1 held at the auto-zero level:

=============== ============================ ==================================
Phase           vp                           vm
=============== ============================ ==================================
First half      reference diode              auto-zero level + (lad_low - lad_zero)
Second half     input diode, at each current auto-zero level + (lad_high - lad_zero)
De-integration  reference diode              auto-zero level + (lad_ref - lad_zero)
=============== ============================ ==================================

The second half's copy is swept in vp and read at each input diode's level, and the code is 64 I_low + 64 I_high over -I_ref. The decks set gmin to 1e-15, as every bench of the design does. No switch charge, capacitor or comparator enters, so the figures are a check of the scheme on the drawn curve and not codes.

The check also prints the tail's V_SD in the second half at 350 nA, in mV and in units of U_T = kT/q at the point's temperature, and the 350 nA code with the second half taken at vp on the reference diode and vm lowered by V_d. That was how the curve used to be taken, and the difference from the code is the loss at the input's common mode.

At each of the nine points the range fit must be at most 2 LSB, the 11.1 nA code must move by at most 2 LSB from 0 to 70 C, the tail must keep at least 5 U_T, and the 350 nA code must stay at or below about 243.

Result
------

``python3 scripts/ratio_dc.py --workers 4`` on the netlists of 2026-12-23 (transconductor below, pfet reference of six units, ladder of W=4 um, L=10 um units, M = 14, N = 7):

======= ======== ========================================= ========= =============== =========================== =================== =================
Process Temp (C) Codes at 350 pA, 1.97, 11.1, 62.2, 350 nA Fit (LSB) Range fit (LSB) V_M low, V_M high, V_N (mV) Tail V_SD (mV, U_T) 350 nA, vp on ref
======= ======== ========================================= ========= =============== =========================== =================== =================
tt      0        12.5, 69.9, 127.1, 184.4, 241.9           0.13      0.13            64.8, 64.6, 47.7            480, 20.39          242.6
tt      27       12.4, 69.6, 126.7, 184.0, 241.6           0.22      0.22            71.1, 71.0, 52.4            649, 25.08          242.4
tt      70       12.1, 69.1, 126.1, 183.5, 241.1           0.33      0.31            80.9, 81.1, 59.8            916, 30.98          241.8
ss      0        12.4, 69.7, 126.8, 183.4, 239.4           0.47      0.68            64.8, 64.6, 47.7            131, 5.55           241.3
ss      27       12.1, 69.3, 126.4, 183.4, 240.1           0.16      0.27            71.1, 71.0, 52.4            299, 11.55          241.0
ss      70       11.9, 68.9, 125.9, 183.0, 240.0           0.11      0.13            80.9, 81.1, 59.8            566, 19.15          240.8
ff      0        12.8, 70.1, 127.4, 184.9, 243.2           0.39      0.58            64.8, 64.6, 47.7            829, 35.23          243.9
ff      27       12.6, 69.8, 126.9, 184.5, 242.8           0.45      0.63            71.0, 71.0, 52.4            998, 38.60          243.6
ff      70       12.3, 69.2, 126.4, 183.8, 241.2           0.27      0.37            80.9, 81.0, 59.8            1266, 42.81         241.2
======= ======== ========================================= ========= =============== =========================== =================== =================

The 11.1 nA code moves -0.97, -0.88 and -0.98 LSB at tt, ss and ff from 0 to 70 C, and the 350 nA code -0.76, +0.53 and -1.98 LSB (-1.98 LSB is 118 ppm/C). With the pfet reference at four units (line 31 of the attempts below) the same run gave -1.00, -0.91 and -0.92 LSB and -0.78, +0.10 and -3.14 LSB, and 6.93 U_T of tail at ss, 0 C where six units leave 5.55 U_T; six units settle the auto-zero after an over-range frame (Auto-zero after an over-range frame). About -0.55 LSB of the 11.1 nA drift comes from the diodes alone. 64 V_d / V_N moves that much because the input diode's ideality between 250 pA and 11.1 nA falls faster with temperature than the ladder's between 5 and 35 nA. The transients of the tempco bench hold the converter to both rows.

The transconductor
------------------

The second half of a full-scale integration drives the transconductor with its largest input (V_d - V_M, up to 125 mV at 27 C) at its highest common mode (vp on the input diode, 763 mV at ss, 0 C). Three faults of the previous transconductor showed there once each phase was taken at its own gate voltages (first line of the attempts below):

- The tail had 107 mV of V_SD at ss, 0 C (4.55 U_T), and the 350 nA code read 1.3 LSB below the same phase taken at vp on the reference diode.
- The output mirrors had 3 to 5 U_T of V_DS (pull under the nfet cascode, push under the pfet cascode), so each lost 1 to 5% of its current, more at larger currents. The loss changed with the phase and the temperature, and bent the curve most at ss, 0 C (range fit 5.62 LSB).
- The bump was one series stack, XMb1 (gate s1, source on the tail) over XMb2 (gate s2, source on the middle node, well on the tail). The stack is not symmetric in s1 and s2, and it gave the curve an even-order term. The output was 3% below the straight line at -V_N and on it at +V_M. A stronger bump straightened the top of the range but moved the 11.1 nA code 2.5 to 3 LSB from 0 to 70 C, and swapping its gates reversed the sign of that drift.

The netlist now has:

====================================== ============================================== ==================================
Devices                                Now                                            Before
====================================== ============================================== ==================================
Input pair XMin, degeneration XMd      pfet_01v8_lvt W=12 L=1                         W=8 L=1
Bump                                   two stacks with crossed gates, XMb1 to XMb4,   one stack, XMb1 and XMb2, W=4 L=1
                                       W=14 L=1
nfet cascode XMnc                      nfet_01v8_lvt W=12 L=0.5                       nfet_01v8 W=12 L=0.5
pfet cascode XMpc                      pfet_01v8_lvt W=4 L=2                          pfet_01v8 W=12 L=0.5
====================================== ============================================== ==================================

The wider pair and degeneration lower the stack, so the tail keeps 163 mV (6.93 U_T) at ss, 0 C with the pfet reference at four units, and 131 mV (5.55 U_T) at the six units now drawn. The lvt cascodes against the standard-Vt bias diodes give the nfet mirror 7.0 to 9.1 U_T and the pfet mirror 12.2 to 21.4 U_T over every phase at the nine points. The pfet cascode's W/L of 2 keeps push low enough for vo1's swing. At ss, 0 C vo1 peaks near 1.14 V at full scale, and push sits at 1.29 V. The crossed stacks make the bump symmetric, and at W=14 the transfer stays within 1.5% of a straight line from -V_N to +5 U_T at every point.

The bump takes a larger share of the tail at zero input, so G_m falls from 189 to 152 nS at tt, 27 C (158 to 141 nS from 0 to 70 C), with the tail current and supply current unchanged. ``signoff sim signoff/logmap.toml loops --corner typical`` (2026-12-23, drawn core) reads a unity-gain frequency of 854 Hz for the transconductor's auto-zero loop, where the previous transconductor gave 1084 Hz, so its time constant is near 30 clocks instead of 23, with 91.2 degrees of phase margin and 58.4 dB of loop gain. The smaller G_m also lowers vo1's swing by about a fifth. That loop was too slow to settle the auto-zero after an over-range frame, and the pfet reference now has six units, which raises every pbias mirror's current by half: the loops bench then reads 1238 Hz at typical, 1122 Hz at slow_cold and 1346 Hz at fast_hot (Auto-zero after an over-range frame).

Device facts
------------

Ideality of one pnp_05v5 at tt (DC operating points of the device alone at 250 pA, 11.1 nA and 350 nA, gmin 1e-15, 2026-12-23). It is the slope of V_BE against ln(I) in units of U_T:

====== ================ ================ ================ ================ ==========================
Temp   W0p68L0p68,      W0p68L0p68,      W3p40L3p40,      W3p40L3p40,      V_BE(W0p68) - V_BE(W3p40)
(C)    250 pA to 11.1nA 11.1 to 350 nA   250 pA to 11.1nA 11.1 to 350 nA   at 250 pA, 350 nA (mV)
====== ================ ================ ================ ================ ==========================
0      1.0493           1.0415           1.0371           1.0146           53.2, 56.5
27     1.0470           1.0423           1.0334           1.0142           57.8, 61.6
70     1.0425           1.0413           1.0290           1.0140           65.3, 69.6
====== ================ ================ ================ ================ ==========================

U_T ln 25 would be 75.8, 83.3 and 95.2 mV, so the larger device lowers V_BE by only about 70% of its area ratio, and its ideality differs from the small device's by 0.01 to 0.03. The input pair stays on W0p68L0p68.

Linear range V_L (half the output's span between saturation, over G_m at the auto-zero point) of the transconductor on the bias block at tt, vm and vo1 at 0.53 V, vp swept over 0.8 V:

========================= ====================== ====================== ======================
Transconductor            0 C                    27 C                   70 C
========================= ====================== ====================== ======================
Previous (W=8, one bump)  201 mV, 8.54 U_T       210 mV, 8.10 U_T       225 mV, 7.62 U_T
Now                       259 mV, 11.01 U_T      271 mV, 10.46 U_T      289 mV, 9.76 U_T
========================= ====================== ====================== ======================

V_L grows 12% from 0 to 70 C where U_T grows 25.6%, so any bend of the curve in units of U_T grows with temperature. That is why the curve must be straight over the inputs of the mid-scale code (+V_M, +1.15 U_T and -V_N) as well as over the full span.

Attempts on the top of the range
--------------------------------

Each line is a run of ``python3 scripts/ratio_dc.py --workers 3 --netlists COPY`` on a copy of spice/ with the change, on 2026-12-23 (line 32 with ``--workers 4``). Lines 2 to 10 change the previous transconductor, later lines the one named. The range fit is given at tt 27 C, ss 0 C and ff 70 C, with the worst of the nine points in parentheses. The 11.1 nA code's move from 0 to 70 C is given at tt, ss and ff, and the tail's V_SD in units of U_T at ss 0 C.

=== ============================================================= ======================= =================== =====
#   Change                                                        Range fit (LSB)         11.1 nA code (LSB)  Tail
=== ============================================================= ======================= =================== =====
1   netlist as drawn (commit d51a7f4)                             3.84, 5.62, 3.70 (5.62) -0.71, +1.26, -1.93 4.55
2   bump W=6                                                      3.20, 4.97, 3.15 (4.97) -1.04, +0.85, -2.19 4.62
3   bump W=8                                                      2.47, 4.24, 2.52 (4.24) -1.38, +0.39, -2.43 4.72
4   bump W=12                                                     1.43, 2.44, 1.23 (2.44) -2.00, -0.44, -2.90 4.95
5   cascode bias diodes raised by an ideal 100 mV (diagnostic)    3.46, 4.18, 3.61 (4.52) -1.59, -1.22, -2.01 4.55
6   as 5 with an ideal 40 nA tail (diagnostic)                    3.48, 3.67, 3.65 (4.52) -1.59, -1.26, -2.04 4.52
7   as 5 with bump W=8                                            2.07, 2.72, 2.42 (3.14) -2.16, -1.84, -2.51 4.72
8   as 5 with bump W=12                                           1.65, 1.28, 1.22 (2.01) -2.67, -2.36, -2.98 4.96
9   nfet cascode lvt                                              4.26, 5.97, 4.10 (5.97) -0.44, +1.46, -1.55 4.62
10  both cascodes lvt, W=12 L=0.5 (push at 19 U_T at ss 0 C)      3.33, 4.00, 3.51 (4.40) -1.64, -1.36, -2.02 4.52
11  as 10 with the pfet cascode W=4 L=2 (push 13.5 U_T)           3.35, 4.02, 3.53 (4.42) -1.65, -1.37, -2.02 4.53
12  as 10 with the pfet cascode W=2 L=4 (push 11.1 U_T)           3.36, 4.03, 3.54 (4.44) -1.65, -1.37, -2.03 4.53
13  as 10 with the pfet cascode W=1 L=8 (push 8.0 U_T)            3.39, 4.09, 3.56 (4.50) -1.67, -1.36, -2.03 4.54
14  as 10, pair and degeneration W=16, bump W=8                   4.65, 4.91, 5.04 (5.78) -1.79, -1.54, -2.38 6.98
15  as 13, bump W=8                                               1.99, 2.63, 2.36 (3.12) -2.23, -1.97, -2.53 4.71
16  as 13, bump W=12                                              1.71, 1.36, 1.27 (2.06) -2.74, -2.48, -3.00 4.95
17  as 13, pair and degeneration W=12, bump W=12                  2.35, 2.74, 2.88 (3.44) -2.36, -2.09, -2.77 6.20
18  as 13, pair and degeneration W=12, bump W=18                  1.69, 1.49, 1.38 (2.08) -2.89, -2.62, -3.23 6.43
19  as 13, pair and degeneration W=16, bump W=16                  2.60, 2.96, 3.42 (3.65) -2.46, -2.17, -2.95 7.23
20  as 13, pair and degeneration W=16, bump W=24                  1.67, 1.51, 2.07 (2.09) -3.02, -2.72, -3.38 7.45
21  as 17, bump W=36 L=2                                          2.43, 2.87, 2.69 (2.87) -1.95, -1.74, -2.26 6.20
22  as 19, input pair W=24 L=2                                    1.68, 1.39, 1.54 (2.09) -2.91, -2.65, -3.15 5.50
23  as 19 with the bump's gates swapped                           3.05, 3.85, 3.09 (3.85) +0.77, +0.75, +0.86 6.69
24  as 17, two crossed bump stacks of W=9                         1.89, 2.56, 2.26 (2.56) -1.01, -0.88, -1.14 6.54
25  as 17, two crossed bump stacks of W=12                        0.66, 1.41, 1.28 (1.41) -1.01, -0.90, -1.02 6.79
26  as 17, two crossed bump stacks of W=13                        0.29, 1.06, 0.99 (1.06) -1.01, -0.90, -0.97 6.86
27  as 17, two crossed bump stacks of W=14                        0.17, 0.72, 0.72 (0.72) -1.01, -0.90, -0.93 6.94
28  as 17, two crossed bump stacks of W=15                        0.42, 0.39, 0.48 (0.85) -1.01, -0.91, -0.88 7.01
29  as 24 with pair and degeneration W=8, crossed stacks of W=10  0.57, 0.39, 0.42 (0.97) -0.96, -0.87, -0.89 5.55
30  as 24 with pair and degeneration W=10, crossed stacks of W=12 0.29, 0.55, 0.35 (0.71) -0.98, -0.89, -0.92 6.32
31  as 27 with the pfet cascode W=4 L=2                           0.18, 0.65, 0.70 (0.70) -1.00, -0.91, -0.92 6.93
32  as 31 with the pfet reference at six units (now)              0.22, 0.68, 0.37 (0.68) -0.97, -0.88, -0.98 5.55
=== ============================================================= ======================= =================== =====

Lines 5 and 6 located the faults. Raising both cascode biases took the range fit at ss 0 C from 5.62 to 4.18 LSB, while an ideal tail changed nothing but the ss 0 C point, where the tail had been at its edge. Line 9 shows that the two mirrors pulled the curve in opposite directions, so that fixing one alone made it worse. A stronger single bump (lines 2 to 4, 7, 8 and 15 to 22) straightened the range but moved the 11.1 nA code further with each step, and line 23 traced that to the stack's asymmetry. With the crossed stacks (lines 24 to 31) the drift no longer depends on the bump's width, and W=14 centres the range fit. The 350 nA code moves -3.14 LSB from 0 to 70 C at ff on line 31, -2.50 on line 30 and -1.86 on line 29, so a narrower pair would trade tail room for full-scale drift.

Transient attempts on the top of the range
------------------------------------------

Each attempt below is a DC line of the table above and then the model bench at the three corners, ``signoff sim signoff/logmap.toml model --corner CORNER`` on the drawn cells, 2026-12-23. model_inl is at most 4 LSB (1.5 LSB for the stretch row) and model_agreement at most 1 LSB.

=== ================================== ======================= ================================= =================================
#   Netlist                            model_inl (LSB)         model_agreement (LSB)             Transistor codes at 350 nA
                                       typical, slow_cold,     typical, slow_cold, fast_hot
                                       fast_hot
=== ================================== ======================= ================================= =================================
0   line 1 (the netlist before, CI run 4.83, 6.16, 5.47        1, 3, 1                           not kept
    of 2026-12-23)
1   line 31, four units                0.38, 1.03, not run     1, 1, not run                     240, 240, 237
2   line 32, six units (now)           0.29, 1.07, 0.60        1, 1, 1                           239, 238, 237
=== ================================== ======================= ================================= =================================

Attempt 1's fast_hot run stopped in the model bench: at fast, 70 C vaz is 0.417 V, so the curve table's lowest fixed level of vo1, vaz - 0.45 V, fell below 0 V, and the bench refused the table. The table now keeps only the fixed levels above vo1 at 0 V (unit test SwingLevels.test_low_vaz_keeps_the_table_in_order), and its transistor codes (11, 67, 125, 182 and 237 at the five currents, each held two frames) were read from that run's transient. The convert bench at slow_cold on attempt 1 read 4 LSB after 1 uA against the recovery row's 1 LSB, and attempt 2 raised the pfet reference to six units for it (Auto-zero after an over-range frame); the same bench on attempt 2 read 1 LSB, with the tail at 5.534 U_T. The transistor sweep over 25 currents on attempt 1 (Transfer sweep) agrees with the model within 1 LSB at typical and slow_cold.

Earlier attempts on the drift
-----------------------------

The attempts below used the earlier form of the check, in which every phase took the curve with vp on the reference diode and the check ran with ngspice's default gmin. Each line is a run of ``make dc-check`` (or of its first form, with a follower on the plate) on the netlist of that attempt.

=== ================================================================= ==================================
#   Transconductor and ladder                                         11.1 nA drift, 0 to 70 C (tt, ss, ff)
=== ================================================================= ==================================
1   first build's transconductor, M = 37, N = 10, follower on plate   -8.2, -4.2, -24.3 LSB
2   lvt nfet mirrors W=16 L=4, giving the vm-side input pfet room     -4.0, -3.2, -5.3 LSB
3   bump pair W=4 L=1, M = 14, N = 8, which straightens the curve     -1.7, -0.9, -2.6 LSB
4   as 3 with the plate driven by the ladder directly, L=20 ladder    -0.28, +0.59, -1.31 LSB
5   as 4 with the ladder of W=4 um, L=10 um units                     -1.81, -1.03, -2.69 LSB
6   as 5 with the pfet reference at four units in place of two        -0.78, +0.98, -1.97 LSB
7   as 6 with N = 7 in place of 8 (kept)                              -0.88, +0.95, -2.13 LSB
=== ================================================================= ==================================

In the first attempt the vm-side input pfet was squeezed at 70 C during the first half of integration, and the bump-linearised curve was expansive between V_M and V_N. The second attempt gave the input pfet room and the third made the curve straight over the range of the steps. The follower was removed for its noise. The ladder's units were shortened from L=20 to L=10 um so that it starts within the power-up (see Ladder start-up), which cost about 1.4 LSB of the drift at every process. The fifth line's bias was then doubled so that every frame's auto-zero settles (see Auto-zero point moved by the boost), and N was lowered to 7 to put 350 nA near code 240.

Earlier attempts on the full-scale drift
----------------------------------------

The 350 nA code falls at 70 C on the fast process, where the second half of a full-scale integration drives the transconductor with V_d - V_M up to 4.6 U_T and its curve compresses, and it rises on the slow process. The tempco bench read 223 at 0 C and 217 at 70 C at fast_hot on attempt 6 of the table above (389.6 ppm/C against a limit of 300). With N = 7 the tempco bench of the CI run of 2026-12-23 (commit 4f55d11, drawn cells) read 237 at 0 C and 231 at 70 C there, 366.3 ppm/C, and 124.2 and 122.6 ppm/C at slow_cold and typical. Each line below is a run of ``make dc-check`` on a copy of the netlist with one change.

=== ================================================================= ====================================
#   Change from attempt 6                                             350 nA code, 0 to 70 C (tt, ss, ff)
=== ================================================================= ====================================
1   V_M at U_T ln 20 in both halves (lad_high 20 units, divider 10)   -1.67, +3.23, -5.28 LSB
2   pfet reference at eight units, twice the tail current             -1.25 at ff, +15.61 at ss
3   N = 7 (kept, for the codes)                                       -1.92, +3.38, -5.88 LSB
=== ================================================================= ====================================

No change moved ff without moving ss the other way. The row is a stretch row of the specification, so it is printed and gates nothing, and it stays on the pending list with its best transient figure.

Earlier attempts on the full-range linearity
--------------------------------------------

The real-number model's INL over the whole range misses its 4 LSB limit (doc/model.rst), and so does the DC estimate: its range fit was 3.95 LSB at tt and 27 C, 5.28 at ss and 0 C and 4.12 at ff and 70 C in the earlier form of the check. The distance is largest at the top codes. In the second half of integration the transconductor sees V_d - V_M, which runs from -62 to +125 mV at 27 C with V_M = U_T ln 14, so the full-scale end sits on the compressing part of the curve. A larger M centres that span. Each line below is a run of ``make dc-check`` on a copy of spice/bias.spice with lad_high at M units and the divider of lad_low at M/2 units (M = 14 is the netlist as drawn):

==== ================================= ============================================
M    Range fit (LSB), tt 27 C, ss 0 C,  11.1 nA code, 0 to 70 C (LSB), tt, ss, ff
     ff 70 C
==== ================================= ============================================
14   3.95, 5.28, 4.12                  -0.88, +0.95, -2.13
20   2.80, 4.19, 2.89                  -1.24, +0.79, -2.65
24   2.21, 3.63, 2.26                  -1.47, +0.70, -2.98
28   2.20, 3.14, 2.52                  -1.68, +0.61, -3.30
==== ================================= ============================================

The model's INL came out 0.9 to 1.4 LSB above the DC range fit at M = 14, so M = 24 or 28 would bring the model near 4.5 LSB at slow and 3.5 LSB elsewhere. The first half of integration then drives the transconductor at +V_M, up to 102 mV at 70 C, where its curve changes with temperature, and the 11.1 nA drift at ff grows from -2.13 to -3.30 LSB. With the netlist as drawn the transient tempco bench reads 3 LSB at fast_hot (CI run of commit d9b9914) for a DC estimate of -2.13, so M = 28 would leave the midscale drift row with little or no margin. M stayed at 14. The transconductor of Attempts on the top of the range straightens the curve instead.
