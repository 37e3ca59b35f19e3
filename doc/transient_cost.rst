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

The step is not set by the print step but by the clock edges. A kit clkbuf_1 stood between the clk pin and the sequencer's clock port. Its internal nodes switch in about 100 ps at both edges of every clock, and each edge cut the time step to picoseconds, so the buffer took close to three quarters of every run. It is not part of the routed sequencer, whose clock tree begins with its own root buffer, so clk now goes straight to the clock port. The 350 pA deck gave the same codes with and without it (11 and 11) at 180 s against 650 s. The 5 fF wire load on clk stayed until the clock became an event-driven node (below).

KLU saved 8% and was not taken up, because a solver change applies to every simulation of the sign-off, the plain decks included, and was not worth the runs to show that no figure moved.

The converter benches also read several frames in one transient. The recovery cases are the third and fourth frames of the convert bench's 350 pA and 350 nA runs, and the tempco bench reads 11.1 nA and then 350 nA as two frames of one run at each temperature. The frame table (Conversion frame) gives each read and step.

Event-driven clock
------------------

With the buffer gone, the clock's source edges still set most of the step. A pulse source registers a breakpoint at each corner of its 5 ns edges, and ngspice restarts the step at a tenth of the edge and doubles it from there, so a 1.2 ms stretch of the 350 pA deck at typical took 42 time points a clock, 32 of them at the two edges, where nothing analog moves. clk now is an event-driven node from a d_osc source straight into the sequencer's clock port, with no adc_bridge, so an edge is an event that changes no analog node, and the same stretch took 6.8 points a clock (8.3 s of CPU against about 35 s). A d_osc driving a dac_bridge into the old analog pin gave no gain, since the bridge's ramp registers breakpoints of its own.

The digital edges rise at every multiple of the clock period, 3.5 ns before the adc_bridge used to pass the analog edge at half of vddd, which moves a trip against the clock by 0.0006 LSB. The convert bench read the same first and second codes at all five currents, the same recovery codes and the same tail V_SD at typical, slow_cold and fast_hot with either clock, at 5.8 CPU minutes against 22.0 at typical. Both sets of runs were ``signoff sim signoff/logmap.toml convert`` on 2026-12-24 with other runs beside them, the analog clock in the CI run of the parent commit and the event-driven one on the present tree. The power-down bench read a sleep current of 5.13 to 7.26 nA over its four supply points at fast_hot, against 5.12 to 7.24 nA before.

Supply averages take steps far shorter than a clock. With the event-driven clock the solver takes 1 us steps between events, and the power bench's average of vddd over the first auto-zero read 0.34 nA flowing back into the supply (0.73 nA with the windows moved to the falling edges), although the codes did not move. The same deck with a maximum step of 100 ns read 0.157 nA drawn, against 0.153 nA with the analog clock, and 0.271 and 0.264 nA over the frame and through HOLD against 0.209 and 0.159 nA. A time point forced at each window edge did not help. The power bench therefore runs with a maximum step of 100 ns, and its windows run between falling clock edges, where no output of the sequencer moves (``signoff sim signoff/logmap.toml power --corner typical`` and copies of its deck, 2026-12-24).

Model bench
-----------

The model bench's DC sweeps of the transconductor's curve take most of its CPU time: about 150 s a deck at typical and fast_hot and 250 to 610 s at slow_cold, against 190 s for each of its two step transients (``cpu_seconds`` of the CI run of commit e5dbd50). Many points of each sweep need ngspice's dynamic gmin stepping after Newton fails from the point before (144 times in the 250 pA deck at typical, 1530 at slow_cold), and raising the iteration limit of the sweep did not change that. The sweeps of each common level are split over three decks, which read the same currents (Real-number model of the converter, Parameters and their block benches), so that the comparator bench, which waits for the 250 pA curve, starts sooner. The planted ladder fault runs the model bench at one corner after another, so its time adds to the sign-off's three times over.

