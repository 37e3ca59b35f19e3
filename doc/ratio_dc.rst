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

The ladder currents are I0 = 5 nA for lad_zero, I0/14 for lad_low, 8 I0 for lad_ref and 14 I0 for lad_high, so V_M = U_T ln 14 and V_N = U_T ln 8 to first order, and code = 64 V_d / V_N.

``make dc-check`` (scripts/ratio_dc.py) estimates the five codes before any transient. For each process at 0, 27 and 70 C it finds the ladder levels and the diode voltages at the five currents from spice/bias.spice, the ladder diodes and the plate switches, sweeps the transconductor's output current against vm with vp on the reference diode and vo1 at its auto-zero level, and forms 64 I(V_M) + 64 I(V_d - V_M) over I(-V_N). No switch charge, capacitor or comparator enters, so the figures are a check of the scheme on the drawn curve and not codes.

Result
------

``make dc-check`` on the schematic netlists of 2026-12-22, with the ladder of W=4 um, L=10 um units:

======= ====== ===================================== ========= =========================
Process Temp   Codes at 350 pA, 1.97, 11.1, 62.2,    Fit (LSB) V_M low, V_M high, V_N
        (C)    350 nA                                          (mV)
======= ====== ===================================== ========= =========================
tt      0      14.5, 67.3, 123.1, 177.9, 227.8       2.07      64.6, 64.6, 50.9
tt      27     14.1, 66.7, 122.5, 177.1, 226.3       2.28      70.8, 71.0, 56.0
tt      70     13.2, 65.7, 121.3, 175.4, 223.7       2.52      80.5, 81.0, 63.8
ss      0      13.5, 66.4, 121.9, 175.6, 223.7       2.46      64.7, 64.6, 50.9
ss      27     13.4, 66.1, 121.6, 175.4, 223.3       2.59      70.9, 71.0, 56.0
ss      70     12.9, 65.4, 120.9, 174.5, 222.0       2.71      80.6, 81.0, 63.8
ff      0      15.3, 68.1, 124.2, 179.7, 231.3       1.70      64.5, 64.6, 50.9
ff      27     14.7, 67.3, 123.3, 178.5, 229.0       1.99      70.7, 71.0, 55.9
ff      70     13.3, 65.7, 121.5, 175.6, 223.7       2.61      80.4, 81.0, 63.8
======= ====== ===================================== ========= =========================

The 11.1 nA code moves -1.81 LSB at tt, -1.03 LSB at ss and -2.69 LSB at ff from 0 to 70 C, against a limit of 4 LSB. The transients of the tempco bench hold the converter to the row.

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
5   as 4 with the ladder of W=4 um, L=10 um units (now)               -1.81, -1.03, -2.69 LSB
=== ================================================================= ==================================

In the first attempt the vm-side input pfet was squeezed at 70 C during the first half of integration, and the bump-linearised curve was expansive between V_M and V_N. The second attempt gave the input pfet room and the third made the curve straight over the range of the steps. The follower was removed for its noise. The ladder's units were shortened from L=20 to L=10 um so that it starts within the power-up (see Ladder start-up), which costs about 1.4 LSB of the drift at every process.
