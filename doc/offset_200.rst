Offset over 200 mismatch samples
================================

``make offset-200`` runs the offset bench at slow_cold and fast_hot with 200 fixed-seed mismatch samples each (``signoff sim signoff/logmap.toml offset --corner slow_cold,fast_hot --samples 200``). It is not part of CI, which runs 20 samples a corner. The figures below are from one run on a clean clone of commit 8e31a72 on 2026-12-23, with the drawn blocks extracted as in the sign-off, started with ``nice -n 19`` beside a CI run.

The bench's residual is the sum of the magnitudes of three parts, each referred to the transconductor's input: the transconductor's own drift after auto-zero (wlr_mv), the comparator's trip level against the auto-zero level of vo1 divided by the integrator's gain (comparator_mv), and the movement of the held voltage over a full frame (frame_mv).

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

Every miss comes from the comparator part. At fast_hot it has a mean of 0.029 mV and a spread of 0.064 mV, and its distribution is one-sided: the nine misses read 0.22 to 0.49 mV there, all positive, that is vo1 went further past its auto-zero level before the comparator tripped (4.0 mV further in sample 108). The transconductor and frame parts stay within 0.098 and 0.165 mV in every sample. A one-sided tail points to a trip that comes late in some samples, such as a gain stage whose threshold moves against its replica, rather than to a stored offset, which would spread both ways. That cause was not run down here. The case stays open on the pending list as offset_200_seeds.
