Offset over 200 mismatch samples
================================

``make offset-200`` runs the offset bench at slow_cold and fast_hot with 200 fixed-seed mismatch samples each (``signoff sim signoff/logmap.toml offset --corner slow_cold,fast_hot --samples 200``). It is not part of CI, which runs 20 samples a corner. The figures below are from one run on a clean clone of commit 8e31a72 on 2026-12-23, with the drawn blocks extracted as in the sign-off, started with ``nice -n 19`` beside a CI run.

The bench's residual is the sum of the magnitudes of three parts, each referred to the transconductor's input: the transconductor's own drift after auto-zero (wlr_mv), the comparator's trip level against the auto-zero level of vo1 divided by the integrator's gain (comparator_mv), and the movement of the held voltage over a full frame (frame_mv). vo1 falls slowly through its auto-zero level when the comparator trips, so a positive comparator part is an early trip, with vo1 still above that level when cmp rose.

======== ======= ====================== ============== ============== ============== ====================
Corner   Samples Residual, least to     Transconductor Comparator     Frame          Over 0.35 mV
                 greatest (mean)        part, range    part, range    part, range
======== ======= ====================== ============== ============== ============== ====================
slow     200     0.058 to 0.188 mV      0.026 to 0.050 -0.103 to      0.013 to 0.052 none
cold             (0.123)                mV             0.018 mV       mV
fast     200     0.186 to 0.712 mV      0.073 to 0.098 -0.054 to      0.097 to 0.165 9: samples 29, 38,
hot              (0.254)                mV             0.493 mV       mV             76, 88, 105, 108,
                                                                                     142, 153, 180
======== ======= ====================== ============== ============== ============== ====================

The row offset_after_autozero (at most 0.35 mV at slow and fast) holds in all 200 samples at slow_cold and misses in 9 of 200 at fast_hot, the worst 0.712 mV (sample 108). The first 20 samples, which CI runs, all hold (worst 0.320 mV, sample 1).

Every miss comes from the comparator part. At fast_hot it has a mean of 0.029 mV and a spread of 0.064 mV, and its distribution is one-sided: the nine misses read 0.22 to 0.49 mV there, all positive, that is the comparator tripped early, with vo1 still above its auto-zero level (4.0 mV above it in sample 108). The transconductor and frame parts stay within 0.098 and 0.165 mV in every sample. The cause is the leak of the off az_cmp switch from cin to ota, which sits near vss while vo1 is above its level (Comparator trip moved by the az_cmp switch's leak).

Runs on the present circuit
---------------------------

The runs below are on the tree of commit a82a872 with uncommitted changes, on 2026-12-24, with the drawn blocks extracted as in the sign-off and ``nice -n 10`` beside a CI run. Before is the circuit with a minimum tgate as the az_cmp switch, after the circuit with the T switch (tswitch) and the offset bench started from a converged operating point. The before runs were ``signoff sim signoff/logmap.toml offset --corner fast_hot --samples 20`` and the same at slow_cold, and the after runs ``signoff sim signoff/logmap.toml offset --corner slow_cold --samples 20``, the same at fast_hot with ``--samples 200``, and the same at slow_cold with ``--samples 200`` (run alone on 8 cores in 7 min 52 s).

======== ====== ======= ===================== ==================== =================
Corner   Switch Samples Residual, least to    Comparator part,     Over 0.35 mV
                        greatest (mean)       range
======== ====== ======= ===================== ==================== =================
slow     before 20      0.101 to 0.153 mV     -0.057 to -0.009 mV  none
cold                    (0.123)
slow     after  20      0.083 to 0.142 mV     -0.047 to 0.002 mV   none
cold                    (0.119)
fast     before 20      0.230 to 0.597 mV     -0.014 to 0.344 mV   1: sample 13
hot                     (0.275)
fast     after  200     0.193 to 0.314 mV     -0.031 to 0.045 mV   none
hot                     (0.252)
slow     after  200     0.067 to 0.165 mV     -0.070 to 0.013 mV   none
cold                    (0.119)
======== ====== ======= ===================== ==================== =================

After the change the comparator part at fast_hot has a mean of 0.011 mV and a spread of 0.015 mV over 200 samples, against 0.029 and 0.064 mV in the record above, and no longer has a tail. The largest residual, 0.314 mV in sample 55, is mostly the frame part (0.196 mV) and the transconductor part (0.085 mV), with 0.034 mV from the comparator. The first 20 samples, which CI runs, read 0.202 to 0.273 mV.

Before the change, sample 5 at slow_cold started from ngspice's transient fallback of the operating point. With the tswitch it came in 14 of the 20 samples at slow_cold, and with the Newton limit of the operating point raised from 100 to 2000 steps none of the after runs needed it. Samples 1 and 3 at slow_cold, run both ways, read residuals 0.001 mV apart.

The tswitch adds devices to the core, and the kit's mismatch draws follow the order of the devices, so a sample number after the change is other silicon than before it. The same silicon was compared in copies of the deck of each seed in which the inner pass pair and the hold pfet were added at the end of the deck, after every other device. Sample 13 at fast_hot then read a comparator part of 0.029 mV and a residual of 0.285 mV, against 0.344 and 0.597 mV. The seeds of the nine misses above, on the present transconductor and bias, read residuals of 0.222 to 0.270 mV before and 0.209 to 0.258 mV after.

At slow_cold the 200 samples after the change hold with the largest residual 0.165 mV (sample 171), and the comparator part has a mean of -0.025 mV and a spread of 0.017 mV. With both corners at 200 samples and none above 0.35 mV, the row offset_after_autozero holds over 200 samples at slow_cold and fast_hot on the present circuit.
