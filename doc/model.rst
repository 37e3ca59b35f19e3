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

where V_d = V_be(iin) - V_be(iref) is read from the diode table, vm_held is y at the instant az opens (plus one noise sample), and w(phase, k) is the input that the ladder delivers through the plate in clock k of the phase (hold, low, high or ref), measured per clock. Between switch events vo1 integrates

    C dy/dt = I_out,   tau_gm dI_out/dt = I(u, y) - I_out,

where I(u, y) is the transconductor's DC output current against its input and against vo1, and C is C_integrate with az open and C_integrate + C_az with az closed. The diode nodes are disturbed only when the mux moves vp, which shares its charge with the node that it joins: on sel_in rising d_in gains C_vp / (C_in + C_vp) times (d_ref - d_in - V_d), and on sel_in falling d_ref gains C_vp / (C_ref + C_vp) times (d_in - d_ref + V_d). Each node then recovers through its diode exactly,

    d(t) = -n U_T ln(1 + (exp(-d(0) / n U_T) - 1) exp(-t / tau)),   tau = C n U_T / I,

with n U_T the slope of the diode table at the node's current and C the node's capacitance (with C_vp while vp is on it).

The comparator holds vo1's value at the falling edge of az_cmp as its level. When vo1 falls through it, cmp rises one trip delay later, taken from the measured delay against the slope of vo1. cmp falls 100 ns after the clamp or az_cmp rises. The trip is scheduled from the slope of vo1 at each clock edge, because the trip delay is shorter than a clock.

The analog state is brought up to date at every rising clock edge and at every change of a switch control or of an input current, with the input evaluated at the middle of the interval. While az is closed it is brought up to date every fourth clock, and while vm is held on lad_zero (after a trip and in the two clocks before integration) only at the next switch event. The sequencer's count then gives code = floor(64 V_d / V_N + t_d / T) for an ideal diode and a linear transconductor, which ``tests/test_model.py`` checks.

Parameters and their block benches
----------------------------------

``benches/model.py`` measures every parameter at the corner that signoff sets, on the netlist of ``$SIGNOFF_NETLIST`` (logmap_core, bias, integrator and level_shift, extracted when signoff runs on layout), with the bench sources of ``benches/converter.py`` on iin, iref and ibias (1 TOhm and 1 pF each). The static bench holds every control pin by a source through 1 kOhm. The two transient benches drive each control as ``spice/logmap.spice`` does, from a vddd source through 1 kOhm, a kit buffer (sky130_fd_sc_hd__buf_1) and the level shifter, at the sequencer's clock edges. The switch edges, their overlap and their charge then are those of the converter. At typical the first half's V_M, averaged over its 64 clocks, came out at 69.9 mV with ideal control sources and at 68.4 mV through the buffers and level shifters, against a first step of vm of 68.3 mV in a converter transient at 11.1 nA. The 1.5 mV is worth 2 LSB. Each bench runs in a folder of its own under ``$SIGNOFF_DIR``.

============================ ========================================================== =====================
Parameter                    Meaning                                                    Block bench
============================ ========================================================== =====================
vaz                          vo1 where the transconductor's output is zero with az      static (DC sweep)
                             closed and vp on the reference diode
vbe_ln_start, vbe_ln_step,   input diode voltage against ln(current), 100 pA to 3 uA,   static (operating
vbe                          15 points a decade; V_d and n U_T come from it             points)
u_start, u_step, swing,      output current into vo1 against u (vm swept by 0.35 V      static (DC sweeps)
curve                        either way in 4 mV steps) at eleven levels of vo1 from
                             vaz - 0.45 V to vaz + 0.7 V; its slope against vo1 is the
                             output conductance
c_integrate, c_az            capacitance of vo1 with vm and cin floating, and of vm     static (AC, 1 MHz)
                             with the plate grounded, on the integrator cell alone
c_in_node, c_ref_node, c_vp  capacitance of iin and iref with the bench source, and     static (AC, 1 MHz,
                             the increase at iin when sel_in puts vp on it              sel_in low and high)
hold_*, low_*, high_*,       per-clock mean of (vp - vref) - (vm - vm_az) through the   steps (transient)
ref_*                        sequencer's timing with vo1 held at vaz and equal input
                             currents, for the first frame after enable and the next:
                             the plate's steps as C_az delivers them, with the ladder
                             nodes' recovery, switch charge and vm's leakage
tau_gm                       lag of the output current behind its DC curve, from the   steps (transient)
                             charge it misses over the first three clocks of each phase
delay_slope, delay_time      time from vo1 crossing its stored level to cmp_n falling   comparator
                             through vddd/2, for ramps of 0.7, 1 and 1.4 times the      (transient)
                             de-integration slope after a full auto-zero and an
                             integration of 128 clocks
noise_rms                    kT/C of c_az, sampled each time az opens                   (from c_az)
============================ ========================================================== =====================

The bench writes the file as ``model_parameters.txt`` in its run folder. Its first line names the command and the corner. ``tests/cases/model_parameters_typical.txt`` is the file from the typical corner, and ``tests/cases/model_parameters_ideal.txt`` is written by hand for the closed-form check.

The bench
---------

``signoff sim signoff/logmap.toml model --corner CORNER`` runs the benches above and then the model over a ramp of 2000 currents up from 350 pA to 350 nA and 2000 back down, uniform in ln(current) with both ends included, the converter running on and the current stepped once a frame, half a clock after the code loads, with seed 1. The record (``model_record.txt``, one ``up|down CURRENT CODE`` line per conversion) goes to ``model/linearity.py``, which gives ``inl_lsb``, ``dnl_lsb`` and ``missing_codes``. The model's first code after enable at 350 pA, 1.97 nA, 11.1 nA, 62.2 nA and 350 nA, read at the time the converter bench reads it, is compared with five transistor transients of ``benches/converter.py`` at the same corner, and ``agreement_lsb`` is the largest difference. The bench prints the measured parameters, both sets of codes and the figures, and exits non-zero when any simulation fails.

What the model leaves out
-------------------------

- Mismatch. Every parameter is nominal at its corner.
- The boost of pbias at wake and the precharge of the diode nodes: the model's power-up starts from vo1 at vss with the normal curve, and the diode nodes sit at their DC levels.
- The transconductor's noise other than kT/C on C_az, the comparator's noise, and the lad_zero sample.
- Coupling from vo1 into vm and into the comparator's stored level while vo1 swings, other than what the comparator bench's ramp contains. The step bench holds vo1 at vaz.
- Settling of the input node after the input current steps between frames (the ramp's steps are 0.35% of the current).
- The comparator's delay against its input history: the delay is measured after one integration shape and interpolated in ln(slope) only.
- Supply and ibias: vdda, vddd and ibias are those of the corner; the model does not react to them.

Results
-------

``signoff sim signoff/logmap.toml model --corner CORNER`` on the drawn cells, 2026-12-23, before commit 2ad66a4; the CI run of 2ad66a4 printed the same figures:

========== ========= ========= ======= ========= ======================== ========================
Corner     INL (LSB) DNL (LSB) Missing Agreement Model codes at 350 pA,   Transistor codes
                               codes   (LSB)     1.97, 11.1, 62.2, 350 nA
========== ========= ========= ======= ========= ======================== ========================
typical    4.83      0.34      0       1         12, 69, 127, 184, 235    12, 68, 127, 183, 234
slow_cold  6.16      0.48      0       3         12, 70, 128, 183, 232    12, 69, 127, 181, 229
fast_hot   5.47      0.44      0       1         10, 66, 125, 181, 231    11, 66, 124, 181, 231
========== ========= ========= ======= ========= ======================== ========================

The INL misses its 4 LSB limit at every corner. The largest distances are at the top of the range, where the transconductor's curve compresses in the second half of integration (at typical the INL is +3.7 LSB at code 229 and -1.7 LSB near 18 nA). The five model codes at typical fit their best logarithm within 2.59 LSB, as the transistor codes do, so the record's 4.83 LSB is the shape of the whole curve between the test currents and not a disagreement with the transistors.

The agreement misses at slow_cold, where the model reads 2 LSB high at 62.2 nA and 3 LSB high at 350 nA. A DC sweep at slow_cold with vp on the input diode at 350 nA and vo1 at vaz + 0.45 V gives 0.5% less output current at an input of 125 mV than the same sweep with vp on the reference diode. The model's curve is taken with vp on the reference diode, so it misses this common-mode dependence. Scaled by the second half's share of the charge, it accounts for roughly 0.8 LSB at 350 nA (an estimate, not a model run). The rest of the difference is not found yet.
