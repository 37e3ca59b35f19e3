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

The model bench's DC sweeps of the transconductor's curve took most of its CPU time: about 150 s a deck at typical and fast_hot and 250 to 610 s at slow_cold, against 190 s for each of its two step transients (``cpu_seconds`` of the CI run of commit e5dbd50). Its block benches are plain ngspice runs, so their cost was measured on copies of the decks, on the extracted cells, that ``.ci/run`` wrote on a clean clone of commit 3ed23f7 on this machine, run by hand with ngspice 45 on this machine on 2026-12-24 beside other runs.

Every point of a ``dc`` sweep is a full operating point. Under the kit's HSPICE-compatible behaviour (``ngbehavior=hsa``, which signoff also sets for sky130) ngspice solves each point from its initial junction voltages rather than from the point before. One level of the 250 pA curve at typical, 426 points, took 22016 Newton iterations (``rusage``), 52 a point, and about as many with steps of 0.1 uV (43 a point), with the sweep's iteration limit at 10, 25 or 50 (ngspice raises it to 100), with abstol 1e-10, vntol 1e-4 or reltol 1e-2, and with gmin 1e-12. The gmin stepping that the logs show is the fallback at a few of those points, not the cause. Without the HSPICE-compatible behaviour the sweep continues from the point before and took 6 iterations a point, 27 times less CPU. That behaviour also evaluates the kit's models differently: single operating points at slow_cold gave an output current 13, 5.5 and 26 pA apart from the one under ``hsa`` at three values of vm, and a whole level differed by up to 45 pA with both run at reltol 1e-6, where the two agreed within 0.23 pA at typical. The benches keep ``hsa``, so every figure comes from the models as signoff evaluates them.

The sweeps now take every second point of the model's 4 mV grid, and each point between comes from the cubic through its two neighbours with their slopes (``midpoints()`` in ``benches/model.py``, exact for a quadratic). On every curve of that run at the three corners, rebuilt from its points at 8 mV, the filled points lay within 0.94, 1.24 and 1.49 pA of the swept ones at typical, slow_cold and fast_hot, against 7.8 to 26 pA for a straight line between them, which by the square of the step puts the model's own straight line on the 4 mV grid near 2 to 6 pA. The auto-zero level vaz comes from a sweep of vo1 at 10 mV and then at 0.5 mV within 10 mV of the crossing, in place of 1400 points at 1 mV.

The step and comparator transients took a step of at most 0.1 and 0.2 us, their print steps, since ngspice limits the step to the print step when no maximum is given. On copies of the typical decks with a largest step of 0.5 us the step bench took 130 s against 565 s and the comparator bench 141 s against 381 s. At typical the step bench's per-clock tables moved by at most 0.018 mV and their means by 0.001 mV, and tau_gm from 0.903 to 0.867 us, since the lag is read from the charge over the first clocks of each phase and the print points between solver points are straight lines; with 1 us tau_gm fell to 0.753 us. At fast_hot, though, the CI run of commit 7f4bfd3 (a clean clone on this machine, 2026-12-25) read the model's code at 350 pA 2 LSB below the transistors' (8 against 10), so model_agreement missed. The step decks of that run, rerun with the 0.1 us step, gave a first-half table 0.96 mV higher on average and 1.85 mV higher in its first clock, and with those tables in place of the 0.5 us ones, all else of that run unchanged, the model read 9, 66, 124, 181 and 238 against the transistors' 10, 67, 124, 181 and 237. The comparator deck rerun with its 0.2 us step moved the trip delays by 6 to 30 ns and no code. The step bench therefore keeps the print step as its largest step, and the comparator bench runs with a largest step of 0.5 us (trips within 30 ns at typical and fast_hot, under 0.5% of a clock).

The model's ramp of 16000 conversions ran in one Icarus process for about 9 minutes at each corner. It now runs in eight pieces side by side, each on a slot. Each piece after the first starts with enable and the three currents before it on the ramp, whose codes are dropped, and piece k draws its noise from seed 1 + k. The noise then falls differently from one run, so the DNL is another sample of the same measure.

``signoff sim signoff/logmap.toml model --corner slow_cold`` with the step bench at a largest step of 0.5 us, 2026-12-24 with no other run beside it, took 9.8 minutes and 3100 CPU seconds of ngspice. In that run of commit 3ed23f7 the bench took 7432 CPU seconds of ngspice at slow_cold, and about 30 minutes at slow_cold under the planted ladder fault, 20 of them before the model's runs. It read vaz 0.593778 V against 0.593779 V, model_inl 1.019 LSB against 1.079, model_dnl 0.192 LSB against 0.251, agreement 1 LSB as before, and no look-up outside the table. signoff runs a planted fault's bench at one corner after another, so the model bench would add its time to the sign-off three times over; the planted ladder fault is now judged by the fit of the transistor codes at typical (Sign-off past its time limit).
