Sign-off past its time limit
============================

``.ci/run`` on a clean clone of commit 3ed23f7, with an empty HOME on 8 cores of this machine (2026-12-24), took 125.4 minutes and exited 2. Every spec row of the converter passed, in 3758 s against 1674 s in the CI run of commit 79bdb00, and four of the five planted faults were caught. signoff stopped the planted ladder fault at its 60-minute limit, so the converter's sign-off failed. Each core of this machine is about half as fast: the convert bench at typical took 11.9 CPU minutes against 5.8, and eight ngspice runs side by side took only 1.2 times the CPU of one run alone, so the cause was not contention.

signoff runs each fault with one job, so the ladder fault's model bench ran slow_cold, typical and fast_hot one after another, and slow_cold alone took about 30 minutes. Three settings of the model bench set that time, none of them a choice of the circuit:

- Its DC sweeps of the transconductor's curve, 14 to 16 levels of vo1 at each of seven common levels, were full operating points at every point. Under the kit's HSPICE-compatible behaviour ngspice does not continue a ``dc`` sweep from the point before, so each point took about 50 Newton iterations however small the step. At slow_cold they took 5482 of the bench's 7432 CPU seconds of ngspice.
- Its two step transients and its comparator transient took steps of at most their print step, 0.1 and 0.2 us, since ngspice limits the step to the print step unless a maximum is given: 565, 519 and 381 CPU seconds at typical, against 192 for the whole converter's transient of twice the clocks.
- The model's ramp of 16000 conversions ran in one Icarus process, about 9 minutes at each corner.

The earlier account of the sweeps' time, gmin stepping at many points, was wrong: the logs show gmin stepping at a few points only, and raising the iteration limit changed nothing because the points converge, only slowly.

The sweeps now take every second point of the model's 4 mV grid, with the points between from a cubic through their neighbours, and vaz comes from a coarse sweep and a fine one around its crossing. The comparator transient runs with a largest step of 0.5 us at the same print step; the step transients keep theirs, since a largest step of 0.5 us moved the model's code at 350 pA by 1 LSB at fast_hot and made model_agreement miss there (2 LSB) in the CI run of commit 7f4bfd3. The ramp runs as eight pieces side by side, each leading in with the three currents before it. The kit's behaviour stays ``hsa``, because without it ngspice evaluates the slow models up to 45 pA apart in the output current. The figures, the checks against the former settings and their costs are in Transient cost, Model bench. ``signoff sim signoff/logmap.toml model --corner slow_cold``, with the step transients also at 0.5 us, took 9.8 minutes with no other run beside it, with model_dnl at 0.192 LSB and the other model rows as before.

The same runs, all on the extracted cells with the model's figures from the real-number model, showed that the ladder fault was caught by chance. It was judged by model_dnl, which read 0.690 LSB at slow_cold and 0.486 LSB at typical under the fault in that run of commit 3ed23f7, and 0.482 LSB at slow_cold on the present tree, against a bound of 0.5. Its model rows judge the model's linearity, and a gain 2.8 times its design value leaves the codes below the top linear: at slow_cold on the present tree every model row passed under the fault, with model_inl at 0.363 LSB against 1.019 LSB without it, while the transistor codes of the five test currents read 32, 192, 255, 255 and 255 (``signoff sim signoff/logmap.toml model --corner slow_cold`` on a patched copy, 2026-12-24). The fault is now judged by codes_fit, the fit of the five transistor codes against log current at typical, which holds the converter's gain. On the patched copy ``signoff sim signoff/logmap.toml convert --corner typical`` read a fit error of 63.9 LSB against a bound of 4, with codes of 29, 189, 255, 255 and 255, in 1.7 minutes (2026-12-25).

``.ci/run`` on a clean clone of commit a501385, with an empty HOME on 8 cores of this machine (2026-12-25), then took 2986 s with SIGNOFF PASS for both configurations: the spec rows in 2321 s, with model_agreement at 1 LSB and model_dnl at 0.22, 0.28 and 0.20 LSB at typical, slow_cold and fast_hot, and the five planted faults in 500 s, the ladder fault in 185 s.
