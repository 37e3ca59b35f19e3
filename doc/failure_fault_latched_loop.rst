Planted comparator fault not caught on the drawn core
=====================================================

The planted fault comparator_az_wrong_input swaps the comparator's input pair, so that its auto-zero loop feeds back positively. It was caught by the loops bench on the schematic. After the core was drawn, the CI run of commit 4f55d11 (2026-12-23) reported it as not caught, for two causes.

- The patch changed spice/comparator.spice only. The converter's benches simulate the extraction of the drawn core, which the patch did not touch, so the faulted copy simulated the unfaulted drawing, and its extraction no longer matched the patched schematic. Its inner nets then had no schematic names, and the probe of the transconductor's tail failed.
- With the patch drawn as well, the loops bench still printed no comparator margin. The bench closed the loop and took its operating point, and with positive feedback ngspice's gmin stepping settles on a latched state (cin at 16 uV, ``signoff sim signoff/logmap.toml loops --corner typical`` on a patched copy). There the loop gain is below one at every frequency, so the bench found no unity crossing and printed nothing. signoff counts a missing figure as no catch.

Fix
---

The patch now makes the same slip in the netlist and in layout/logmap_core.py (cin's contact on the right gate of the pair, rep's strap on the left one), and the fault rebuilds the drawing. The comparator's LVS on the patched copy matched the patched netlist (scripts/layout_check.sh comparator).

The loops bench now breaks the comparator loop at the gate of the input pair, where the loading is nil. A sweep of the gate finds the level where the ota output equals its input, the loop's equilibrium, and a voltage source holds the gate there while an AC source at the gate gives the loop gain. A positive loop has such an equilibrium too, between its latched states. The transconductor's loop is measured as before, with the comparator loop closed.

On the unfaulted drawn cells the new comparator margins are 90.70, 91.30 and 89.04 deg at typical, slow_cold and fast_hot in the CI run of commit 8e31a72 (2026-12-23), where the closed-loop measure read 90.69, 91.29 and 89.00 deg in the CI run of 4f55d11. The transconductor's margins are the same in both runs to 0.001 deg. In the fault check of the 8e31a72 run the faulted copy reads -87.5 to -85.6 deg over the three corners, and the fault is caught.
