Transfer sweep
==============

The sweep bench (``scripts/sweep.py``) takes steady transistor codes at 25 input currents spread evenly in ln(I) from 350 pA to 350 nA, a ratio of 1000^(1/24) between neighbours, so points 0, 6, 12, 18 and 24 are the five test currents of the convert bench. It simulates the extracted blocks through the corner's header and netlist, as the other converter benches do. No row of the specification reads it, so ``signoff run`` leaves it out, and it runs once outside CI::

   make sweep                              # typical and slow_cold, transistors and model

Method
------

The currents are shared among three transients, each taking every third point, so each transient climbs the whole range in steps of 10^(3/8), about 2.4. The first current of a transient holds for two frames and its second code is taken. Each later current is stepped in three clocks after a code loads and read six clocks after the next load, so the frame that made each code saw only that current (see Conversion frame, Reads and windows). The recovery row holds the code after a frame of silence or of 1 uA within 1 LSB of the first code, and the sweep's steps are far smaller than those.

The fit is the least-squares line of the codes against ln(I), as for the codes_fit row. The record gives the largest and the RMS distance of the codes from it and the smallest step between neighbouring points.

The target also runs the model bench at the same corners. Beside its own figures, the model bench runs the real-number model at the sweep's 25 currents in the sweep's own schedule (three runs of one current a frame) and writes the codes to ``model_sweep.txt`` in its folder, as lines ``current code``. ``scripts/sweep.py --record`` adds them to the table with their difference from the transistors, corner by corner, and says so where no model codes were given for a corner.

Results
-------

The transistor sweep is ``signoff sim signoff/logmap.toml sweep --corner typical,slow_cold --out build/sweep`` on the drawn cells, and the model's codes come from ``signoff sim signoff/logmap.toml model --corner typical`` and ``--corner slow_cold``, each run on its own, all on 2026-12-23 on the working tree after commit d51a7f4 with the transconductor of Transconductor at the top of the range, gmin 1e-15 and the pfet reference at four units. ``make sweep`` runs the same three commands. The table is ``scripts/sweep.py --record`` on those runs, unedited. The six sweep transients took 99.4 CPU minutes at typical and 95.5 at slow_cold.

========= ========= ================ ============================== ======= ============== ============================
Current   slow_cold model, slow_cold model - transistors, slow_cold typical model, typical model - transistors, typical
========= ========= ================ ============================== ======= ============== ============================
0.35 nA   13        13               +0                             12      11             -1
0.4667 nA 22        22               +0                             21      20             -1
0.6224 nA 32        32               +0                             31      30             -1
0.83 nA   41        42               +1                             40      40             +0
1.107 nA  51        51               +0                             50      49             -1
1.476 nA  60        61               +1                             59      59             +0
1.968 nA  70        70               +0                             69      68             -1
2.625 nA  80        80               +0                             78      78             +0
3.5 nA    89        89               +0                             88      87             -1
4.667 nA  99        99               +0                             97      97             +0
6.224 nA  108       109              +1                             107     107            +0
8.3 nA    118       118              +0                             117     116            -1
11.07 nA  127       128              +1                             126     126            +0
14.76 nA  137       137              +0                             136     136            +0
19.68 nA  146       147              +1                             145     145            +0
26.25 nA  156       157              +1                             155     155            +0
35 nA     165       166              +1                             164     165            +1
46.67 nA  175       176              +1                             174     174            +0
62.24 nA  184       185              +1                             184     184            +0
83 nA     194       194              +0                             193     193            +0
110.7 nA  203       204              +1                             203     203            +0
147.6 nA  212       213              +1                             212     212            +0
196.8 nA  221       222              +1                             221     222            +1
262.5 nA  231       231              +0                             231     231            +0
350 nA    240       241              +1                             240     241            +1
========= ========= ================ ============================== ======= ============== ============================

====================== ============================= ============ =============
Codes                  Largest distance from the fit RMS distance Smallest step
====================== ============================= ============ =============
slow_cold, transistors 0.84 LSB                      0.44 LSB     9 LSB
slow_cold, model       1.20 LSB                      0.52 LSB     9 LSB
typical, transistors   0.65 LSB                      0.33 LSB     9 LSB
typical, model         0.65 LSB                      0.32 LSB     9 LSB
====================== ============================= ============ =============

Model against transistors at slow_cold: largest difference 1 LSB.

Model against transistors at typical: largest difference 1 LSB.

At both corners the transistor codes stay within 0.84 LSB of the best-fit logarithm over all 25 currents, and every step between neighbours is 9 or 10 LSB, so the top decade no longer compresses. The model agrees with the transistors within 1 LSB at every current: at slow_cold it reads 1 LSB high at 13 of the 25 currents, mostly in the upper half, and at typical 1 LSB low at 7 of the lower 12 currents and 1 LSB high at 3 of the upper ones. The model's INL figures of those runs (0.38 LSB at typical and 1.03 LSB at slow_cold) therefore stand at these two corners, for the four-unit reference. The reference was then raised to six units (Auto-zero after an over-range frame), and the sweep was not run again on that netlist: the model's figures of the CI run stand on its five-code agreement and on the DC check, in which the change moves no code by more than 1.0 LSB (350 nA at ff, 70 C). fast_hot was not swept at all.
