Transient cost
==============

Every converter bench is a transient of the whole converter, the core, bias block, capacitors and level shifters on transistors and the sequencer in Icarus, over a power-up of 512 clocks and one or more frames of 512. CI time is set by these transients, so their settings were measured against the CPU time of one run. Each figure below is the CPU time of the convert bench's 350 nA deck at typical (power-up and two frames, 1536 clocks), run by hand with ngspice 45 on this machine on 2026-12-24 beside other runs.

================================================ =========== ===========================================
Setting                                          CPU (s)     Codes and tail V_SD
================================================ =========== ===========================================
as run in CI until then (tran 1u)                650         239, 239, 653.44 mV
tran 2u and tran 5u                              643 and 635 not read
KLU in place of Sparse 1.3 (first 1.2 ms only)   68 for 74   not read
no kit clkbuf_1 between clk and the sequencer    174         239, 239, 653.44 mV
================================================ =========== ===========================================

The step is not set by the print step but by the clock edges. A kit clkbuf_1 stood between the clk pin and the sequencer's clock port. Its internal nodes switch in about 100 ps at both edges of every clock, and each edge cut the time step to picoseconds, so the buffer took close to three quarters of every run. It is not part of the routed sequencer, whose clock tree begins with its own root buffer, so clk now goes straight to the clock port. The 350 pA deck gave the same codes with and without it (11 and 11) at 180 s against 650 s. The 5 fF wire load on clk stays.

KLU saved 8% and was not taken up, because a solver change applies to every simulation of the sign-off, the plain decks included, and was not worth the runs to show that no figure moved.

The converter benches also read several frames in one transient. The recovery cases are the third and fourth frames of the convert bench's 350 pA and 350 nA runs, and the tempco bench reads 11.1 nA and then 350 nA as two frames of one run at each temperature. The frame table (Conversion frame) gives each read and step.
