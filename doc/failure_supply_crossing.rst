Power-down current at a supply crossing
=======================================

In the first build every switch control of the core (az, az_cmp, sel_in, ios_out, pd_n, boost and pre) was driven by a kit buffer (sky130_fd_sc_hd__buf_1) on vddd, while the local inverters that receive these controls run on vdda. With vddd at 1.62 V and vdda at 1.98 V a high control reaches only 1.62 V, so the receiving pfets see 0.36 V of gate drive and stay partly on. The powerdown bench read 748.45 nA at fast, 70 C against the specification's 100 nA, and 9.94 nA with both supplies at 1.98 V. The row did not catch this because every locked corner sets vddd equal to vdd.

Fix
---

Each control now reaches the core through a ``level_shift`` (spice/level_shift.spice) after its kit buffer. The ratio scheme has eleven controls (az, az_cmp, sel_in, pd_n, boost, pre, plate_zero, plate_low, plate_high, plate_ref and clamp), and each has its own shifter. The shifter has these ports in this order:

======  =========  =====================================
Port    Direction  Function
======  =========  =====================================
in      input      logic signal at the vddd level
vddd    supply     digital supply, for the input inverter
vdda    supply     analog supply, for the latch and output
vss     supply     ground
out     output     ``in`` at the vdda level
======  =========  =====================================

An input inverter on vddd gives the complement, and two nfet pull-downs driven by ``in`` and its complement set a cross-coupled pfet latch on vdda, which drives the output through an inverter on vdda. No pfet in the shifter has its gate driven from the other supply, so it draws only leakage in either state and in either supply order.

Every pfet in the shifter is 0.5 um long. An off pfet_01v8 of 0.84/0.15 um leaks about 20 nA at fast, 70 C and 1.98 V. A first version with such an output pfet drew 20.8 nA from vdda with its output low. The long latch pfets also leave the 0.84 um pull-downs a wide margin. At slow, 0 C an on pull-down with 1.62 V on its gate sinks 254 uA where a latch pfet at 1.98 V gives 26 uA (0.99 V across each), and with vdda at 1.98 V the latch still flips with vddd as low as 1.1 V.

Results
-------

The shifter bench (benches/level_shift.sp) drives the shifter from a buf_1 on vddd with a 160 kHz square wave into 20 fF. Delays run from the buffer output at vddd/2 to the shifter output at vdda/2. Currents are the shifter's own, averaged over the last microsecond of each state.

=========  ======  ======  =========  =========  ==========  =========  ==========  =========
Corner     vdda    vddd    Rise (ns)  Fall (ns)  vdda, high  vdda, low  vddd, high  vddd, low
=========  ======  ======  =========  =========  ==========  =========  ==========  =========
fast_hot   1.62 V  1.62 V  0.59       0.57       22.5 pA     18.1 pA    1.8 pA      6.3 pA
fast_hot   1.62 V  1.98 V  0.60       0.57       22.5 pA     18.1 pA    3.0 pA      8.3 pA
fast_hot   1.98 V  1.62 V  0.40       0.41       30.5 pA     25.7 pA    1.8 pA      6.3 pA
fast_hot   1.98 V  1.98 V  0.41       0.42       30.5 pA     25.7 pA    3.0 pA      8.3 pA
slow_cold  1.62 V  1.62 V  0.86       0.95       5.0 pA      5.1 pA     1.8 pA      1.6 pA
slow_cold  1.62 V  1.98 V  0.83       0.83       5.0 pA      5.1 pA     3.6 pA      2.0 pA
slow_cold  1.98 V  1.62 V  0.49       0.97       7.6 pA      8.9 pA     1.8 pA      1.6 pA
slow_cold  1.98 V  1.98 V  0.47       0.56       7.6 pA      8.9 pA     3.6 pA      2.1 pA
typical    1.62 V  1.62 V  0.69       0.62       5.2 pA      5.3 pA     1.7 pA      1.7 pA
typical    1.62 V  1.98 V  0.70       0.62       5.2 pA      5.3 pA     3.2 pA      2.0 pA
typical    1.98 V  1.62 V  0.43       0.52       7.4 pA      8.7 pA     1.7 pA      1.7 pA
typical    1.98 V  1.98 V  0.44       0.53       7.4 pA      8.7 pA     3.2 pA      2.1 pA
=========  ======  ======  =========  =========  ==========  =========  ==========  =========

The slowest edge is 0.97 ns (slow, 0 C, vdda 1.98 V, vddd 1.62 V). Most of the few pA at the typical and slow corners is the simulator's minimum conductance (gmin, 1 pS). With gmin at 1 fS the typical figures for vdda 1.98 V and vddd 1.62 V fall to between 0.1 and 2.8 pA.

On a copy of the previous top level with one ``level_shift`` after each of the seven switch drivers, the powerdown bench read 10.14 nA at fast, 70 C with vdda at 1.98 V, whether vddd was 1.62 V or 1.98 V, and 7.21 nA with vdda at 1.62 V and vddd at either level.

Runs
----

Every figure here comes from a run on the schematic:

- The powerdown bench (benches/powerdown.sp) at fast_hot with vddd at 1.62 V and 1.98 V, on the netlist of commit c522ee5, gave the 748.45 nA and 9.94 nA.
- The same bench at fast_hot with vdd and vddd each at 1.62 V and 1.98 V, on a copy of that netlist with the shifters added to spice/logmap.spice, gave the 10.14 nA and 7.21 nA. That copy is not in the tree.
- The shifter bench at typical, slow_cold and fast_hot with vdd and vddd each at 1.62 V and 1.98 V gave the table, once through ``signoff sim`` (with a configuration outside the tree that adds the bench) and once in plain ngspice with the same corner header, with equal figures.
- The shifter bench at fast_hot with vdda at 1.98 V and vddd at 1.62 V gave the 20.8 nA of the first version.
- An operating point of one pull-down and one latch pfet alone, at slow_cold with 0.99 V across each, gave the 254 uA and 26 uA.
- The shifter bench at slow_cold with vdda at 1.98 V and vddd at 1.3, 1.1 and 0.9 V showed the margin. At 0.9 V the output no longer switched.
- The shifter bench at typical with vdda at 1.98 V and vddd at 1.62 V, in plain ngspice with ``.option gmin=1e-15`` added, gave the gmin comparison.

The figures above were taken before the shifters entered the top level. The top level now contains them, so every bench of the whole converter runs through them, and the crossing row powerdown_supply_crossing in signoff/logmap.toml holds the power-down current at fast, 70 C with vddd at 1.62 V and 1.98 V. The shifter bench is not a bench of the sign-off configuration. It is run at the crossings recorded in Crossings. With vddd absent both pull-downs are off and the latch keeps its last state, or an arbitrary one at power-up. No run covers a supply that is off.
