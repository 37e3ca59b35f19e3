Simulator gmin in the converter benches
=======================================

ngspice puts its gmin conductance, 1 pS by default, across every junction. vm is held on C_az with the az switch open for the whole of integration and de-integration, and at about 0.6 V the default gmin of the switch's junctions sinks about 0.6 pA from it. That is far more than the kit's own junction leakage of a small switch (a few fA), and it acts as a leak of the held input. By hand vm moves 0.35 to 0.45 mV between az opening and a full-scale trip, and in the runs below every code read low by 1 to 2 LSB. Only the offset bench set a lower gmin, so the converter benches and the model's block benches carried the artefact into every code and model parameter.

Fix
---

One gmin for every bench of the design: ``[spice] options = "gmin=1e-15"`` in both sign-off configurations, which signoff writes into every plain deck and into ``$SIGNOFF_HEADER`` for the command benches. The offset bench no longer sets its own. ``scripts/ratio_dc.py``, which builds its decks outside signoff, sets the same value.

Codes at typical
----------------

The convert bench at typical on the drawn cells, before with the default gmin (CI run of commit 2ad66a4) and after with 1e-15 (``signoff sim signoff/logmap.toml convert --corner typical`` on commit d51a7f4 with the gmin option and the ladder's units written as repeated instances, 2026-12-23):

======================== ========================== =========================
Figure                   gmin 1 pS (default)        gmin 1e-15
======================== ========================== =========================
codes, 350 pA to 350 nA  12, 68, 127, 183, 234      13, 69, 128, 185, 236
distance from the fit    2.59 LSB                   2.64 LSB
first to steady code     0 LSB                      0 LSB
recovery                 1 LSB                      1 LSB
======================== ========================== =========================

The codes rise by 1 LSB at the bottom and 2 LSB at the top, as a leak of vm during integration predicts. The powerdown bench at fast_hot moved from 6.81 to 6.53 nA with the same change.
