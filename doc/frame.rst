Conversion frame
================

The sequencer counts rising edges of clk. In this document and in every converter bench, edge 1 is the first rising edge after en rises, and edge n falls at 25 us + (n - 1) x 6.25 us in the benches, where en rises at 20 us. The clock counts are kept in one place, the frame table beside the deck builder in ``benches/converter.py``, and every read time and measurement window of the converter benches is computed from it.

Power-up
--------

en clears the sequencer. The two-flop enable synchroniser raises run at edge 2, and the power-up counter then takes one step an edge, so power-up step k is held from edge k + 2. The switch controls are registered on the next step's decode, so each control changes on the edge that starts its step. az and az_cmp are already closed while en is low.

============================ ============== ==================
Power-up control             Steps          Edges
============================ ============== ==================
pre (precharge)              0 to 63        2 to 66
boost                        0 to 127       2 to 130
az (C_az follows vo1)        0 to 509       en low to 512
az_cmp                       0 to 511       en low to 514
============================ ============== ==================

Frame
-----

Frame 1 starts at edge 514, and frame f at edge 514 + 512 (f - 1). The edges below are those of frame 1.

================= ====== ============== =============================================
Phase             Clocks Edges          vp and plate
================= ====== ============== =============================================
Integrate, low    64     514 to 578     reference diode, lad_low
Integrate, high   64     578 to 642     input diode (sel_in), lad_high
De-integrate      256    642 to 898     reference diode, lad_ref until the trip
Auto-zero         128    898 to 1026    reference diode, lad_zero
================= ====== ============== =============================================

The count window is de-integration delayed by the two clocks of the trip synchroniser (steps 130 to 384). The code therefore loads one clock into auto-zero, at edge 899 for frame 1 and at 899 + 512 (f - 1) for frame f, and valid rises with the first code. code[7:0] then holds until the next load.

::

   edge    2        66      130             512  514     578     642              898 899     1026
           |--pre---|                            |       |       |                |   |       |
           |--boost---------|                    |       |       |                |   |       |
           |--az (power-up auto-zero)------------|       |       |                |   |       |
           |--az_cmp---------------------------------|   |       |                |   |       |
                                                 | low   | high  | de-integrate   | auto-zero |
                                                                                      ^ code loads

Reads and windows
-----------------

Codes are read six clocks after the load, when the output drivers have settled and the next load is 506 clocks away. A bench current that must differ from one frame to the next is stepped three clocks after a load, inside auto-zero, so the frame that follows sees only the new value and the code already loaded is unchanged when it is read.

========== ================================================= =================================================
Bench      Reads                                             Windows and steps
========== ================================================= =================================================
convert    first code at edge 905, second code at edge 1417  tail V_SD at 350 nA over edges 578 to 642; the
           in each run; the 350 pA and 350 nA runs also      350 pA run steps to silence and the 350 nA run
           read the upset frame at 1929 and the frame after  to 1 uA at edge 1414, both back at edge 1926
           it at 2441
fullscale  first code at edge 905
tempco     11.1 nA at edge 905, 350 nA at edge 1417, one     input stepped to 350 nA at edge 902
           run a temperature
power      code at edge 905                                  supply averages over edges 898 to 1410 (one frame
                                                             from the start of auto-zero) and 898 to 1026
biasing    nominal at edge 1417, low at 2441, high at 3465;  ibias stepped at edges 1414 and 2438
           first frames after a step at 1929 and 2953
sweep      first current at edge 1417, then each frame's     input stepped at 902 + 512 f for f = 1, 2, ...
           code at 905 + 512 f
model      codes at edges 905, 1417, 1929, 2441 and 2953,    input stepped at edges 902, 1414, 1926 and 2438;
           one frame at each current                         the model repeats the same steps and reads
========== ================================================= =================================================

The tail window is the second half of integration in frame 1, where vp sits on the input diode and the plate on lad_high. At full scale this is where the transconductor's common mode is highest and its tail has the least V_SD. The convert bench prints the least V_SD there in millivolts (tail_vsd_min_mv) and in U_T = kT/q at the run's own temperature (tail_vsd_ut).
