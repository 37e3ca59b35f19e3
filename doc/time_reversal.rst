Time reversal in the Icarus shim
================================

The sequencer runs in Icarus Verilog inside ngspice through d_cosim. ngspice moves the logic forward to the time of each analog step, and the logic cannot step back. When the analog solver backs up to a time that the logic has already passed and accepts steps there, the Icarus shim prints one line for each such step::

   Error: time reversal (0.00013125329->0.0001312523059) in Icarus Shim VPI!

and d_cosim notes that the XSPICE time is behind the co-simulator's. The logic does not advance until the analog time has passed its own again. Its outputs keep the time at which they were made, and an input edge that arrives in the gap reaches the logic late by at most the gap.

benches/converter.py accepts this line when it stands alone and voids a run on every other error line, on an aborted or interrupted analysis and on a step that became too small.

Comparison run
--------------

One converter run at 11.1 nA was made twice, once with the transient of ``deck()`` unchanged and once with a maximum step of 100 ns. Each read the first code after enable and the second, steady code one frame later, through ``codes()`` reading at ``FIRST_READ`` and 512 clocks after it.

.. list-table::
   :header-rows: 1

   * - Run
     - Transient
     - First code
     - Second code
     - Time-reversal lines
     - CPU time
   * - as in ``deck()``
     - ``tran 1u 8.87825m``
     - 125
     - 143
     - 7
     - 379.1 s
   * - maximum step 100 ns
     - ``tran 1u 8.87825m 0 100n``
     - 125
     - 143
     - 0
     - 499.7 s

The codes are equal, and over was low in both runs. The seven lines of the first run are one event just after the clock edge at 131.25 us, in the power-up auto-zero. The logic stood at 131.25329 us while the analog steps were accepted from 131.25231 us to 131.25306 us, less than 1 ns behind it. A maximum step of 100 ns removed the lines in this run at 32% more CPU time. That is no proof that the lines cannot occur with it, so ``deck()`` keeps its transient, and the line alone still does not void a run.

The difference of 18 LSB between the first and second code belongs to the first_code_settled row. It is the same in both runs and is not caused by the message.

Runs
----

Both runs were made on 2026-12-22 at the typical corner (tt, 1.8 V, 27 C) on the schematic of commit 696aaa5, side by side, one core each. They ran through ``signoff sim CONFIG time_reversal --corner typical`` with a configuration outside the tree that includes signoff/logmap.toml and adds one command bench. That bench built each deck with ``converter.deck()``, replaced the transient line in the second, and ran it with ``converter.run()``. The CPU times are those that ``run()`` recorded for each ngspice process.
