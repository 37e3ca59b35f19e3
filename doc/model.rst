Real-number model of the converter
==================================

The model (``model/logmap_model.sv``) runs the converter in Icarus Verilog fast enough for records of thousands of conversions, which the transistor transients cannot provide. It instantiates the sequencer, ``rtl/logmap_sequencer.sv``, unchanged as ``sequencer``, so every switch control, the trip latch, the synchroniser and the count are those of the chip. The analog part replaces the core, the bias and the integrator with equations whose parameters are measured on the extracted cells at the corner under test.

Ports
-----

================== ========= ==========================================================
Port               Direction Function
================== ========= ==========================================================
vdda, vddd, vss    input     supplies in volts (real); vss is vo1's level in power-down
iin, iref, ibias   input     currents into the pins in amperes (real)
clk, en            input     clock and enable, as on the chip
code[7:0]          output    last code, from the sequencer
valid, over        output    from the sequencer
================== ========= ==========================================================

The comparator output that drives the sequencer is the net ``cmp``, and the integrator output is the real variable ``vo1`` in volts. A testbench may read both, and ``sequencer.*``, hierarchically. The parameter file is named by ``+parameters=FILE`` and read at time 0. A missing file, an unknown, repeated, missing or unreadable parameter, or a table of the wrong length stops the simulation with ``$fatal``. ``+seed=N`` (default 1) seeds the sampled noise.

Equations
---------

Voltages are taken relative to the auto-zero level ``vaz``, so that y = vo1 - vaz. The transconductor's input, relative to its own null, is

    u = vp - vm,   with vp = V_d + d_in while sel_in is high and d_ref otherwise,
                   and vm = y during auto-zero, vm = vm_held - w(phase, k) once az opens,

where V_d = V_be(iin) - V_be(iref) is read from the diode table, vm_held is y at the instant az opens plus one sample of the transconductor's auto-zero noise, and w(phase, k) is the input that the ladder delivers through the plate in clock k of the phase (hold, low, high or ref), measured per clock. w is measured at equal currents and at 350 nA and taken between the two in proportion to V_d / V_d(350 nA), because the charge that the mux and the diode nodes move grows with V_d. Between switch events vo1 integrates

    C dy/dt = I_out,   tau_gm dI_out/dt = I(u, y, v_cm) - I_out,

where I(u, y, v_cm) is the transconductor's DC output current against its input, against vo1 and against the level of vp above vref (v_cm = V_d + d_in while sel_in is high, d_ref otherwise), and C is C_integrate with az open and C_integrate + C_az with az closed. The third input carries the loss of the tail's headroom while vp sits on the input diode in the second half of integration. A look-up outside the measured table (in u, y or v_cm) is counted, and the bench fails when the count is not zero. The diode nodes are disturbed only when the mux moves vp, which shares its charge with the node that it joins: on sel_in rising d_in gains C_vp / (C_in + C_vp) times (d_ref - d_in - V_d), and on sel_in falling d_ref gains C_vp / (C_ref + C_vp) times (d_in - d_ref + V_d). Each node then recovers through its diode exactly,

    d(t) = -n U_T ln(1 + (exp(-d(0) / n U_T) - 1) exp(-t / tau)),   tau = C n U_T / I,

with n U_T the slope of the diode table at the node's current and C the node's capacitance (with C_vp while vp is on it).

The comparator holds vo1's value at the falling edge of az_cmp, plus one sample of its own auto-zero noise, as its level. When vo1 falls through it, cmp rises one trip delay later, taken from the measured delay against the slope of vo1. cmp falls 100 ns after the clamp or az_cmp rises. The trip is scheduled from the slope of vo1 at each clock edge, because the trip delay is shorter than a clock.

The analog state is brought up to date at every rising clock edge and at every change of a switch control or of an input current, with the input evaluated at the middle of the interval. While az is closed it is brought up to date every fourth clock, and while vm is held on lad_zero (after a trip and in the two clocks before integration) only at the next switch event. The sequencer's count then gives code = floor(64 V_d / V_N + t_d / T) for an ideal diode and a linear transconductor, which ``tests/test_model.py`` checks.

Parameters and their block benches
----------------------------------

``benches/model.py`` measures every parameter at the corner that signoff sets, on the netlist of ``$SIGNOFF_NETLIST`` (logmap_core, bias, integrator and level_shift, extracted when signoff runs on layout), with the bench sources of ``benches/converter.py`` on iin, iref and ibias (1 TOhm and 1 pF each). The static bench holds every control pin by a source through 1 kOhm. The two transient benches drive each control as ``spice/logmap.spice`` does, from a vddd source through 1 kOhm, a kit buffer (sky130_fd_sc_hd__buf_1) and the level shifter, at the sequencer's clock edges. The switch edges, their overlap and their charge then are those of the converter. At typical the first half's V_M, averaged over its 64 clocks, came out at 69.9 mV with ideal control sources and at 68.4 mV through the buffers and level shifters, against a first step of vm of 68.3 mV in a converter transient at 11.1 nA. The 1.5 mV is worth 2 LSB. Each bench runs in a folder of its own under ``$SIGNOFF_DIR``. The fifteen DC sweeps of each common level are split over three decks, five levels of vo1 each, which run side by side. Every ``dc`` sweep starts from an operating point of its own, so the split reads the same data as one deck: two sweeps run alone in a deck of their own read the same currents to the last digit as in the whole deck of the CI run of commit e5dbd50 (typical, 250 pA, 2026-12-24). Each sweep takes every second point of the table's 4 mV grid of u, and each point between comes from the cubic through its two neighbours with their slopes, because each point of a ``dc`` sweep under the kit's HSPICE-compatible behaviour is a full operating point (Transient cost, Model bench). The curve at 250 pA runs first, since the comparator bench needs its de-integration slope and starts as soon as it is in.

============================ ========================================================== =====================
Parameter                    Meaning                                                    Block bench
============================ ========================================================== =====================
vaz                          vo1 where the transconductor's output is zero with az      static (DC sweep)
                             closed and vp on the reference diode
vbe_ln_start, vbe_ln_step,   input diode voltage against ln(current), 100 pA to 3 uA,   static (operating
vbe                          15 points a decade; V_d and n U_T come from it             points)
u_start, u_step, common,     output current into vo1 against u from 50 mV below minus   curve (DC sweeps,
swing, curve                 the top level of vo1 (-0.35 V or lower) to vaz + 0.05 V    three decks a level
                             in 4 mV steps (swept at 8 mV, the points between from a    of common)
                             cubic), at up to fifteen levels of vo1 from 0 V to
                             vdda - 0.2 V, with vp on the input diode at 100 pA,
                             250 pA, 1.5, 10, 60, 350 nA and 1 uA; its slope against
                             vo1 is the output conductance
c_integrate, c_az            capacitance of vo1 with vm and cin floating, and of vm     static (AC, 1 MHz)
                             with the plate grounded, on the integrator cell alone
c_in_node, c_ref_node, c_vp  capacitance of iin and iref with the bench source, and     static (AC, 1 MHz,
                             the increase at iin when sel_in puts vp on it              sel_in low and high)
hold_*, low_*, high_*,       per-clock mean of (vp - vref) - (vm - vm_az) through the   steps (transient,
ref_*, and the same with     sequencer's timing with vo1 held at vaz, at iin = I_REF    at I_REF and at
_full; full_vd               and at 350 nA, for the first frame after enable and the    350 nA)
                             next, less the model's own V_d, charge sharing and diode
                             recovery at that current: the plate's steps as C_az
                             delivers them, with switch charge and vm's leakage
tau_gm                       lag of the output current behind its DC curve, from the    steps (transient)
                             charge it misses over the first three clocks of each phase
delay_slope, delay_time      time from vo1 crossing its stored level to cmp_n falling   comparator
                             through vddd/2, for ramps of 0.7, 1 and 1.4 times the      (transient)
                             de-integration slope after a full auto-zero and an
                             integration of 128 clocks
noise_rms                    rms of vm against the plate in auto-zero, 1 Hz to 10 MHz,  noise (.noise)
                             sampled each time az opens
noise_cmp_rms                rms of cin against vo1 in auto-zero, 1 Hz to 10 MHz,       noise (.noise)
                             added to the comparator's level each time az_cmp opens
============================ ========================================================== =====================

The bench writes the file as ``model_parameters.txt`` in its run folder. Its first line names the command and the corner. ``tests/cases/model_parameters_typical.txt`` is the file from the typical corner, and ``tests/cases/model_parameters_ideal.txt`` is written by hand for the closed-form check.

The bench
---------

``signoff sim signoff/logmap.toml model --corner CORNER`` runs the benches above and then the model over a ramp of 8000 currents up from 350 pA to 350 nA and 8000 back down, uniform in ln(current) with both ends included, the converter running on and the current stepped once a frame, half a clock after the code loads. The ramp runs as eight pieces side by side. Each piece after the first starts with enable and the three currents before it on the ramp, whose codes are dropped, and piece k draws its noise from seed 1 + k. The record (``model_record.txt``, one ``up|down CURRENT CODE`` line per conversion) goes to ``model/linearity.py``, which gives ``inl_lsb``, ``dnl_lsb`` and ``missing_codes``. The same analysis of an ideal converter on the same ramp is printed as ``dnl_resolution_lsb``, the DNL that the sampling alone leaves (0.027 LSB at 8000 points, 0.11 LSB at 2000).

The transistor codes come from one converter transient of ``benches/converter.py`` of five frames. It starts at 350 pA and steps to 1.97, 11.1, 62.2 and 350 nA, one current a frame, each step three clocks after a code loads, inside auto-zero, so the frame that makes each code sees only its own current (Conversion frame, Reads and windows). Each code is read six clocks after it loads. The model runs the same sequence of steps and reads, and ``agreement_lsb`` is the largest difference over the five codes. An earlier form of the bench held each current for two frames and printed ``transistor_step_settling_lsb``, the largest difference of the first and second code after a step on the transistors: it read 1 LSB at typical and 0 at slow_cold, and the model's codes of the first frames after each step were within 1 LSB of the transistors' at both corners as well, so one frame a current is kept (DC check of the ratio scheme, Transient attempts on the top of the range, attempt 1).

Beside its own figures, the bench runs the model at the 25 currents of the transistor sweep (Transfer sweep) in the sweep's own schedule and writes the codes to ``model_sweep.txt`` in its folder; ``make sweep`` compares them with the transistors.

The bench prints the measured parameters, both sets of codes, ``table_outside`` (the look-ups outside the transconductor's table over the ramp and the sequence), ``peak_vo1_above_vaz_v`` and the figures. It exits non-zero when a simulation fails or ``table_outside`` is not zero.

What the model leaves out
-------------------------

- Mismatch. Every parameter is nominal at its corner.
- The boost of pbias at wake and the precharge of the diode nodes: the model's power-up starts from vo1 at vss with the normal curve, and the diode nodes sit at their DC levels.
- The lad_zero sample. The two auto-zero noise samples are estimates from ``.noise``, because ngspice has no periodic noise analysis.
- Coupling from vo1 into vm and into the comparator's stored level while vo1 swings, other than what the comparator bench's ramp contains. The step bench holds vo1 at vaz.
- Settling of the input node after the input current steps between frames (the ramp's steps are 0.35% of the current).
- The comparator's delay against its input history: the delay is measured after one integration shape and interpolated in ln(slope) only.
- Supply and ibias: vdda, vddd and ibias are those of the corner; the model does not react to them.

Results
-------

``signoff sim signoff/logmap.toml model --corner CORNER`` at each corner on the drawn cells, 2026-12-23, on the working tree after commit d51a7f4 with the transconductor of Transconductor at the top of the range, the pfet reference at six units and gmin 1e-15 (attempt 2 of Transient attempts on the top of the range). The CI run of commit 173638a (2026-12-24) gave the same model rows at every corner.

========================================= =========================== =========================== ===========================
Figure                                    typical                     slow_cold                   fast_hot
========================================= =========================== =========================== ===========================
Model codes at 350 pA, 1.97, 11.1, 62.2,  10, 68, 126, 182, 240       12, 70, 127, 184, 239       9, 66, 124, 181, 238
350 nA
Transistor codes                          11, 68, 125, 182, 239       12, 69, 126, 183, 238       10, 67, 124, 181, 237
agreement_lsb                             1                           1                           1
inl_lsb                                   0.29                        1.07                        0.60
dnl_lsb                                   0.22                        0.25                        0.18
dnl_resolution_lsb                        0.027                       0.027                       0.027
missing_codes                             0                           0                           0
table_outside                             0                           0                           0
peak_vo1_above_vaz_v                      0.838                       0.691                       1.029
noise_uv, noise_cmp_uv                    66.9, 135.5                 62.3, 127.8                 72.0, 144.4
transistor transient, CPU                 981 s                       1012 s                      1050 s
========================================= =========================== =========================== ===========================

The model reads within 1 LSB of the transistors at every corner, and its INL over the whole range is within the stretch row's 1.5 LSB at each. At typical and slow_cold, on the four-unit reference, the transistor sweep over 25 currents agreed with the model within 1 LSB as well (Transfer sweep); the sweep was not repeated on six units.

The common-mode input of the curve matters at slow_cold: the DC check, taking every phase at its own gate voltages, reads the 350 nA code at ss, 0 C 1.9 LSB lower than with the second half taken at vp on the reference diode (239.4 against 241.3 on six units).
