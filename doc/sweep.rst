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

The transistor sweep is ``signoff sim signoff/logmap.toml sweep --corner typical,slow_cold --out build/sweep`` on the drawn cells of commit 79bdb00, run on 2026-12-24 with ``nice -n 19`` beside the CI run of that commit. The model's codes are the ``model_sweep.txt`` files that the model bench wrote at typical and slow_cold in that CI run, the same bench and commit that ``make sweep`` would run again. The table is ``scripts/sweep.py --record`` on those files, unedited. The six sweep transients took 6.5 CPU minutes at typical and 6.5 at slow_cold, against 99.4 and 95.5 in the first record, before the clock became an event-driven node (Transient cost).

========= ========= ================ ============================== ======= ============== ============================
Current   slow_cold model, slow_cold model - transistors, slow_cold typical model, typical model - transistors, typical
========= ========= ================ ============================== ======= ============== ============================
0.35 nA   12        12               +0                             11      10             -1
0.4667 nA 21        22               +1                             20      20             +0
0.6224 nA 31        31               +0                             30      29             -1
0.83 nA   41        41               +0                             39      39             +0
1.107 nA  50        51               +1                             49      49             +0
1.476 nA  60        60               +0                             58      58             +0
1.968 nA  69        70               +1                             68      68             +0
2.625 nA  79        79               +0                             78      77             -1
3.5 nA    88        89               +1                             87      87             +0
4.667 nA  98        98               +0                             97      96             -1
6.224 nA  107       108              +1                             106     106            +0
8.3 nA    117       118              +1                             116     116            +0
11.07 nA  126       127              +1                             125     125            +0
14.76 nA  136       137              +1                             135     135            +0
19.68 nA  145       146              +1                             144     145            +1
26.25 nA  155       156              +1                             154     154            +0
35 nA     164       165              +1                             163     164            +1
46.67 nA  173       175              +2                             173     173            +0
62.24 nA  183       184              +1                             182     183            +1
83 nA     192       193              +1                             192     192            +0
110.7 nA  201       203              +2                             201     202            +1
147.6 nA  211       212              +1                             211     211            +0
196.8 nA  220       221              +1                             220     221            +1
262.5 nA  229       230              +1                             230     230            +0
350 nA    238       240              +2                             239     241            +2
========= ========= ================ ============================== ======= ============== ============================

====================== ============================= ============ =============
Codes                  Largest distance from the fit RMS distance Smallest step
====================== ============================= ============ =============
slow_cold, transistors 1.16 LSB                      0.50 LSB     9 LSB
slow_cold, model       1.19 LSB                      0.53 LSB     9 LSB
typical, transistors   0.48 LSB                      0.29 LSB     9 LSB
typical, model         0.74 LSB                      0.35 LSB     9 LSB
====================== ============================= ============ =============

Model against transistors at slow_cold: largest difference 2 LSB.

Model against transistors at typical: largest difference 2 LSB.

At both corners the transistor codes stay within 1.16 LSB of the best-fit logarithm over all 25 currents, and every step between neighbours is 9 or 10 LSB. The model reads the same code or 1 LSB high at slow_cold at every current but three, where it reads 2 LSB high (46.67, 110.7 and 350 nA), and within 1 LSB at typical except at 350 nA, where it reads 2 LSB high. The model's INL figure stands at these two corners only as far as this record bears it out: the model's and the transistors' distances from the fit agree within 0.26 LSB, but its codes run up to 2 LSB above the transistors' at the top of the range, more than the 1 LSB that model_agreement allows at the five test currents, where the model bench reads 1 LSB. fast_hot was not swept.
