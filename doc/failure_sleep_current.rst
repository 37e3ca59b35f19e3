Sleep current through the comparator receiver
=============================================

The comparator's output cmp_n swings between vss and vdda, and it reached the sequencer through a kit inverter (sky130_fd_sc_hd__inv_1) on vddd. In power-down the comparator's clamp holds cmp_n at vdda. With vddd at 1.98 V and vdda at 1.62 V the inverter's pfet is then left with 0.36 V of gate drive while its nfet is fully on, and at fast, 70 C the inverter drew 70.4 nA from vddd for as long as the converter was disabled. The clamp also holds cmp_n at vdda through HOLD and auto-zero, so the same current flowed in every frame. Both power-down rows read i(vdda) only, and the sign-off corner fast_hot sets vdda to 1.98 V, so no row could see it (Design review findings, DR25).

Fix
---

cmp_n now reaches the sequencer through ``cmp_shift`` (spice/cmp_shift.spice), a level shifter from vdda into vddd. It inverts, as the kit inverter did, so the sequencer's cmp keeps its polarity.

======  =========  ================================================
Port    Direction  Function
======  =========  ================================================
in      input      cmp_n, at the vdda level
vdda    supply     analog supply, for the input inverter and buffer
vddd    supply     digital supply, for the latch and output
vss     supply     ground
out     output     inverse of ``in`` at the vddd level (cmp_r)
======  =========  ================================================

A minimum inverter on vdda takes cmp_n and a second one buffers its output, so cmp_n carries a single small gate, as it did with the kit inverter. The two complementary signals drive two nfet pull-downs into a cross-coupled pfet latch on vddd, and an inverter on vddd, driven from the latch node that is high while cmp_n is low, gives the output. No pfet has its gate driven from the other supply, so the shifter draws only leakage in either state and in either supply order.

The latch, pull-down and output sizes are those of the vddd to vdda shifter (Power-down current at a supply crossing), whose margin holds with the supplies exchanged: a pull-down with 1.62 V on its gate against a latch pfet at 1.98 V. Every pfet is 0.5 um long for the same leakage reason.

The powerdown bench now reads i(vddd) as well and prints the sum of both supplies as sleep_na, which the row sleep_current holds to 100 nA at fast_hot with vdda and vddd each at 1.62 V and 1.98 V. The power bench prints vddd_hold_na, the current of vddd averaged from the trip that the sequencer sees to the end of the second frame's de-integration.

Results
-------

Power-down currents at fast, 70 C, on the extracted cells:

======  ======  ===============  ===============  ==============  ==============
vdda    vddd    vdda, inv_1      sum, inv_1       vdda, shifter   sum, shifter
======  ======  ===============  ===============  ==============  ==============
1.98 V  1.62 V  6.54 nA          6.92 nA          6.55 nA         6.94 nA
1.98 V  1.98 V  6.54 nA          7.24 nA          6.55 nA         7.24 nA
1.62 V  1.62 V  4.73 nA          5.11 nA          4.73 nA         5.12 nA
1.62 V  1.98 V  4.73 nA          75.17 nA         4.73 nA         5.43 nA
======  ======  ===============  ===============  ==============  ==============

The power bench at fast, 70 C with vdda at 1.62 V and vddd at 1.98 V read code 124 with either receiver. vddd's current fell from 70.67 nA to 0.96 nA through HOLD and from 70.68 nA to 0.93 nA through auto-zero, and the digital cells' power from 0.144 uW to 0.002 uW.

The shifter bench (benches/cmp_shift.sp) drives ``in`` from a vdda source with 5 ns edges through 1 kOhm, with 2 fF on ``in`` and 5 fF on ``out`` for the sequencer's input and its wire. The rise is the trip, from ``in`` falling through vdda/2 to ``out`` rising through vddd/2, and the fall is the return. Currents are the shifter's own, averaged over the last microsecond of each state.

=========  ======  ======  =========  =========  ============  ============  =============  =============
Corner     vdda    vddd    Rise (ns)  Fall (ns)  vdda, in low  vddd, in low  vdda, in high  vddd, in high
=========  ======  ======  =========  =========  ============  ============  =============  =============
slow_cold  1.62 V  1.98 V  3.34       2.91       2.9 pA        1.0 pA        0.2 pA         3.7 pA
slow_cold  1.98 V  1.62 V  2.56       2.40       1.7 pA        0.0 pA        1.6 pA         0.6 pA
fast_hot   1.62 V  1.98 V  2.63       1.53       6.9 pA        23.5 pA       4.8 pA         19.8 pA
fast_hot   1.98 V  1.62 V  2.12       1.38       7.3 pA        17.6 pA       7.3 pA         13.2 pA
=========  ======  ======  =========  =========  ============  ============  =============  =============

The output reached both rails at all four crossings. The slowest edge, 3.34 ns, moves a trip by less than a thousandth of a clock.

The corner fast_hot sets vdda to 1.98 V, the supply order in which the kit inverter drew no current, so the row sleep_current sets vdda to 1.62 V and 1.98 V in turn, and the case with vdda at 1.62 V and vddd at 1.98 V is one of its four points. ``make crossings`` judges it at the same point (fast_hot_vddd_high).

Runs
----

Every figure here comes from ``signoff sim`` on the extracted cells, on commit a82a872 with the changes described here, on 2026-12-24:

- The powerdown bench at fast_hot with vddd at 1.62 V and 1.98 V, and again with ``--at vdd=1.62``, gave the power-down table. The inv_1 columns came from the same runs before spice/logmap.spice took the shifter.
- The power bench at fast_hot with ``--at vdd=1.62``, on the tree and on a copy of it with the kit inverter in place of the shifter, gave the HOLD, auto-zero and cell figures.
- The shifter bench at slow_cold and fast_hot with vdd and vddd at 1.62 V and 1.98 V, through a configuration under build/ that adds the bench, as ``make crossings`` does, gave the shifter table.

The block benches of the comparator (comparator, loops, noise and offset) and the model bench still load cmp_n with a kit inverter on vddd, whose input capacitance is close to that of the shifter's input inverter.
