Design review findings
======================

The plan was read against the specification before any circuit was drawn, and again after the first netlists. The first converter that converted at every corner was then reviewed as built, and the revision that replaced its I_os de-integration by a ratio of PTAT voltages was reviewed twice, by hand and by a DC check on the kit's models. Each finding below is kept with its failing case, its severity, the fix taken in the design and the bench or run that covers it. Figures of DR1 to DR10 come from schematic simulations in the runs named in the last column (the CI run of the sign-off configuration), at the typical corner unless a corner is named. The later sections say where their figures come from. A finding whose row is still missed is marked open, with its key in signoff/pending.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR1
     - A W3p40L3p40 reference pnp at 250 pA has a recombination base current of about 14% of its emitter current, and its flicker noise integrates to about 320 uVrms through the 450 Hz follower.
     - Misses autozero_noise at every corner
     - Q_in, Q_ref and the precharge replica are pnp_05v5_W0p68L0p68 (diode_pair).
     - noise bench, its contributor list
   * - DR2
     - A 10 GOhm shunt on the bench sources takes 32 to 51 pA of the 250 pA reference, so I_ref moves with temperature and the mid-scale code drifts about 5 LSB.
     - Misses midscale_drift, costs codes_fit
     - Every bench feeds iin, iref and ibias through 1 TOhm in parallel with 1 pF. The datasheet states the source impedance.
     - unit test Stimulus.test_every_current_has_its_shunt, tempco bench
   * - DR3
     - During auto-zero the comparator output rests at the inverter threshold, so the cell that receives cmp draws 5 to 20 uA from vddd.
     - Misses supply_power in silicon while the row passes
     - The gain stage's pull-down is cut and cmp_n is clamped high while az_cmp is closed or pd_n is low. Every whole-circuit bench loads cmp_n with its receiving kit cell as transistors.
     - power bench, vddd current through auto-zero
   * - DR4
     - Full scale placed on the ideal logarithm puts 350 nA at codes 250 to 258, so the top code clips at slow, 0 C.
     - Costs codes_fit, clips the top code
     - The first build trimmed I_os from the simulated converter, and the synchroniser latency is taken off the count. In the ratio scheme full scale is set by the ladder's de-integration step, N = 7, and 350 nA reads 234 at typical on the drawn cells (convert bench, 2026-12-22).
     - convert bench at every corner (code_350n, over_350n)
   * - DR5
     - Auto-zero of 128 clocks at normal bias is 2.3 time constants, so a frame after silence reads 8 to 59 LSB high and one after 1 uA 6 to 9 LSB low.
     - Breaks continuous conversion
     - The first build ran the first 64 clocks of every auto-zero at a 4x boost, which moved the auto-zero point (see Auto-zero point moved by the boost). The transconductor now runs at twice its first bias, so its loop settles within one auto-zero, the boost acts only at wake, and a frame that reads 0 starts its auto-zero in HOLD. The count runs on the level of the synchronised trip, so a comparator already tripped at de-integration start gives code 0.
     - convert bench, recovery_lsb (project row, at most 1 LSB)
   * - DR6
     - In power-down vo1 and vm float, leakage can park vo1 near vdda at fast, 70 C, and the wake then leaves up to 465 uV on C_az.
     - Misses offset_after_autozero at fast, 70 C
     - While en is low az is closed and vo1 is clamped to vss, so every wake slews upward from the same state.
     - offset bench, every sample from power-down
   * - DR7
     - The nfet mirrors of the transconductor have eight times the lvt pfet's flicker coefficient, and small mirrors give about 50 uV over 1 to 465 Hz.
     - Costs autozero_noise margin
     - The nfet mirrors are W=4 L=8, the largest devices of the transconductor. The noise bench still lists the vp-side nfet mirror first (about 50 uV a device, mostly flicker), because that side carries most of the tail current at the auto-zero point. The total meets the row.
     - noise bench, its contributor list

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR8
     - Auto-zero removes offset but not gain. A 3 mV threshold difference between the I_b and I_os mirrors raises the gain 8.5%, and with only 4.9% margin above the worst corner 350 nA reads 255 with over set.
     - Loses the top 2 dB of the range on ordinary parts
     - The case holds, and the spread is larger than the mirrors alone give, because the transconductor's offset moves its auto-zero point along a curved characteristic. Five seeded samples a corner spread the 350 nA code by about 7% either way (220 to 252 at fast, 70 C with the 350 nA code at 226 without mismatch). The first build raised I_os about 8% for it. In the ratio scheme the gain is a ratio of ladder currents, and five seeded samples a corner read 217 to 249 at 350 nA with N = 7 (fullscale bench in a sign-off run on the drawn cells, 2026-12-22).
     - fullscale bench, five mismatch samples at every corner, held by the project row fullscale_headroom (over_350n must stay 0)
   * - DR9
     - The count ran while the synchronised cmp was untripped. If vo1 drifts back in HOLD (residual offset and sampled noise over 245 clocks at 350 pA) cmp untrips, I_os returns to the dump node and the count resumes.
     - Adds one or two codes on parts that pass every row
     - The first trip of each de-integration is latched and holds I_os on vo1 until auto-zero. The count stops on the synchronised latch. A trip shorter than a clock is caught by a flop clocked by cmp itself.
     - sequencer testbench cases with cmp falling 20 clocks, 1.5 clocks and 0.3 clock after the trip
   * - DR10
     - The sequencer had rst_n and the top had en, with no power-on reset. If en is already high while vddd rises, the flip-flops start in random states and the first code can come without auto-zero or precharge.
     - A meaningless first code after a supply ramp
     - en is the reset. It clears every flip-flop asynchronously while low and is released through a two-flop synchroniser. The datasheet requires en to be held low until vddd is valid.
     - sequencer testbench reset prologue (supply ramp with every input unknown, then en low)

Review of the first build
-------------------------

DR11 to DR18 come from a review of the first build as landed. Its benches were rerun at single corners, the transconductor and the diodes swept at DC over temperature, and whole-converter cases run that no bench ran (the bias 30% either way, steady and continuous frames). Their figures are from the first build's schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR11
     - The code was V_d over the auto-zero point I_os/G_m, and in the kit's models the transconductor's linear range grows only 15.6% from 0 to 70 C (U_T grows 25.6%) and widens with the tail current. The 11.1 nA code drifted 13 LSB, three steady frames at 11.1 nA read 99, 96 and 96, 350 nA read 197, 193 and 193, and ibias at 7 nA and 13 nA moved the 11.1 nA code by +4 and -2 LSB.
     - Misses midscale_drift, every code after the first 2 to 4 LSB off
     - Every phase now drives the same transconductor with a PTAT step from a ladder of same-size pnp_05v5_W0p68L0p68 diodes at current ratios from one source (lad_low, lad_zero, lad_ref and lad_high at 1/14, 1, 7 and 14 times the lad_zero current), applied on the bottom plate of C_az. Auto-zero nulls the transconductor at zero input, I_os is gone, and the tail, C_int and the linear range divide out of the code. See Linear range not proportional to temperature and DC check of the ratio scheme.
     - tempco bench (midscale_drift) at every corner, open as logmap:spec:midscale_drift. convert bench, steady second frame at each current (first_code_settled). biasing bench, ibias 30% low and high (bias_independence)
   * - DR12
     - With vddd at 1.62 V and vdda at 1.98 V the analog supply drew 748 nA in power-down at fast, 70 C, because kit buffers on vddd drove the core's local inverters on vdda, whose pfets stayed partly on. Every sign-off corner ties vddd to vdd, so powerdown_current passed.
     - Misses powerdown_current at a supply crossing
     - Every control reaches the core through a level_shift into vdda. See the note on the supply crossing.
     - powerdown bench at fast_hot with vddd at 1.62 V and 1.98 V (project row powerdown_supply_crossing). Crossing runs in Crossings
   * - DR13
     - The power-up auto-zero did not settle. vm still moved 113 uV (typical) to 302 uV (slow, 0 C) over the last 128 power-up clocks, a time constant near 77 clocks. The residual of 0.16 mV was the same at 0 C and 70 C without mismatch, so switch leakage was not its main cause. Ending the boost at clock 64 raised it to 0.54 to 0.71 mV.
     - Misses offset_after_autozero at both corners
     - In the ratio scheme the boost scales only the transconductor's tail and the comparator, the power-up auto-zero has 382 clocks at normal bias, and the offset bench prints the movement of the held voltage over the last 128 clocks of auto-zero (settle_uv, below 0.5 uV) and the change of the held voltage over a full-scale frame that swings vo1 across the open az switch and back (frame_mv). The leak that the first build saw was the simulator's gmin, which the bench now sets below the kit's junction leakage (see Auto-zero switches leaking at 70 C).
     - offset bench at slow_cold and fast_hot, 20 samples (offset_after_autozero): worst 0.285 mV of 40 samples on the drawn cells (signoff sim, 2026-12-22). The 200-seed make target offset-200
   * - DR14
     - first_code_time passed by construction, because valid rises at clock 898 whatever the code, and nothing checked that the first code had settled. It was 2 to 4 LSB off the steady code.
     - The row cannot fail
     - The convert bench reads a second, steady code at each of the five test currents, and a project row holds the first code within 1 LSB of it.
     - convert bench at every corner (project row first_code_settled)
   * - DR15
     - In HOLD vo1 parked about 2 mV past the comparator's threshold and drifted back through it at about 0.5 V/s, so cmp_n could return to mid-rail and the receiving cell draw crowbar current. The clamp acted only during auto-zero and power-down.
     - Supply current in silicon that no row sees
     - The sequencer raises clamp once the trip is latched, which cuts the gain stage and parks cmp_n at vdda for the rest of de-integration. az_cmp does the same through auto-zero.
     - comparator bench (project row hold_clamp). power bench, vddd current over a steady frame
   * - DR16
     - The measurement code accepted 'tran simulation(s) aborted' as no error, and its test asserted so. It accepted the Icarus time-reversal message on a claim that no run showed. header_lines had no test, and a header that set the temperature by .option would have left both tempco runs at one temperature, with a drift of 0.
     - A failed run can read as a pass
     - An aborted or interrupted analysis voids the run, and header_lines refuses a header that sets the temperature by .option. The time-reversal message is held by a recorded comparison run.
     - unit tests (tests/test_converter.py, LogErrors and Header). Comparison run in Time reversal in the Icarus shim
   * - DR17
     - The noise bench left out the comparator's sample on C_couple, about 32 uV divided by the integrator gain of 2.25 to 2.65, which would take 95.5 uV to about 97 uV at fast, 70 C (estimate, not run).
     - Costs autozero_noise margin
     - The noise bench adds the comparator's sample, referred to the input by an integrator gain that it measures on a copy of the transconductor, and lists the largest contributors.
     - noise bench at every corner (autozero_noise)
   * - DR18
     - Documents that the files did not back. A failure note described an I_os trim of eight stacked units where the bias block had two, the README named a CI record that it did not contain, the comparator bench used ideal switches, an ideal source on vo1, an ideal 2 pF C_couple and a fixed kit path, and no crossing run was recorded.
     - Figures without their runs
     - The I_os trim note is removed, and the other failure notes describe the first build as history. The comparator bench uses the kit's transmission gates and MIM capacitors through the corner's header, with vo1 driven through 1 MOhm. The crossing runs are in Crossings.
     - reading. The README's results name the run behind each figure

Minor items from the same review, all closed since:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Closed by
   * - Code 254 was never produced (253, then 255 with over).
     - The code register loads one clock into auto-zero, so that a trip in the last de-integration clocks is counted, and over marks only a full window. The sequencer testbench has cases that read 254.
   * - The tail's V_SD was printed in auto-zero, where it is about 90 mV higher than in full-scale integration.
     - The convert bench prints tail_vsd_min_mv, the least V_SD over the second half of the first integration at 350 nA.
   * - The powerdown deck drove en with no source resistance.
     - en is driven through 1 kOhm.
   * - vm, nbias, pbias, cmp_n and the top level had no wire-load estimate.
     - The core, the bias, the integrator and the level shifter are drawn, and every bench simulates their extraction. The top level keeps estimates on the received clock and cmp, since the sequencer is not drawn.

Review of the ratio revision
----------------------------

DR19 to DR21 come from a reading of the ratio revision against the specification, by hand calculation on the plan's bump-linearised curve, which reproduces the first build's figures. Their figures are estimates and were not simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR19
     - A ladder fed from the boosted bias steps with it. When the boost ends 64 clocks before az opens, the plate level falls by U_T ln 4 (36 mV, more through a follower), vm takes about a seventh of it, and a loop of 59 to 77 clocks leaves 1.8 to 5.5 mV, so steady frames at 11.1 nA would read 109 to 116 against a first code of 105.
     - Brings DR11 back, misses offset, first_code_settled and recovery
     - Only pbias is boosted. The ladder's reference mirror hangs on nbias and is never scaled, and the ladder is built to settle within the power-up (see Ladder start-up).
     - convert bench, steady second frame at each current (first_code_settled). offset bench, held voltage after a full-scale frame (frame_mv)
   * - DR20
     - Driving the transconductor one-sided, from 0 to V_d at full scale, takes the bump-linearised curve far enough out to compress the top codes 8.7 to 9.8% against 2% at V_N, so the five codes miss the best-fit line by 3.3 to 4.6 LSB (3.9 LSB on the kit's measured curve).
     - Misses codes_fit and model_inl
     - Integration is split: 64 clocks at +V_M with vp on the reference diode, 64 clocks at V_d - V_M with vp on the input, then de-integration at -V_N until the trip. Every phase stays within about half the full-scale V_d of zero.
     - convert bench at typical (codes_fit). Model INL open as logmap:spec:model_inl
   * - DR21
     - A plate follower must settle inside a clock, so it cannot filter. The kT/C noise of small ladder nodes (260 to 370 uV on 15 to 30 fF) and the follower's own reach vm through C_az over the total (0.14 to 0.17), adding 30 to 53 uV and taking the noise row to 100 to 111 uV (estimate, not run).
     - Misses autozero_noise
     - No follower. The ladder drives the plate directly through transmission gates, lad_zero carries 6 pF (kT/2C near 19 uV), lad_low 4 pF and lad_ref and lad_high about 1 pF each, and the plate sees only C_az in series with vm while az is open.
     - noise bench at every corner (autozero_noise), ladder devices in its contributor list

DC check of the ratio revision
------------------------------

DR22 comes from a DC check of the revision on the kit's models: copies of the transconductor on one bias block, one per phase at its real gate voltages, with simulated W0p68 diodes for V_d, V_M and V_N, at typical 0, 27 and 70 C and at slow, 1.62 V, 0 C. It computed DC ratios only, with no switch, integrator ramp or comparator.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR22
     - On the kit's curves, with split integration, M = 37 and N = 10, the five codes fit within 1.74 LSB at 27 C and the bias 30% either way moves the 11.1 nA code 0.14 LSB, but the 11.1 nA code moves -7.05 LSB from 0 to 70 C. 4.35 LSB of it is the first half of integration at 70 C, where vm lowered to 307 mV leaves the vm-side input pfet only 83 mV of V_SD above its nfet mirror diode (slope 12% low). 2.8 LSB is the curve's shape: the bump pair made the transfer expansive over 60 to 100 mV, and I(V_M)/I(V_N) falls 2.2% from 0 to 70 C.
     - Misses midscale_drift
     - The nfet mirrors of the transconductor are now lvt devices of W=16 L=4 (they were W=4 L=8), for room under the input pfets at 70 C, and the bump pair is W=4 (it was W=16). The ladder has M = 14 and N = 7, and the DC check gives -0.88, +0.95 and -2.13 LSB at tt, ss and ff (DC check of the ratio scheme).
     - tempco bench at every corner (midscale_drift), open as logmap:spec:midscale_drift. DC check of the scheme, scripts/ratio_dc.py (make dc-check)

Review of the drawn converter
-----------------------------

DR23 to DR31 come from a reading of the drawn converter as landed, its benches, its model and its logic sign-off, with short DC runs at the slow and fast corners, unit tests, Icarus runs of the model and runs of mutated RTL. Each is fixed in the design or the benches as below, with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR23
     - At slow, 1.62 V, 0 C, the second half of a full-scale integration (vp on the input diode, the plate on lad_high) left the transconductor's tail 93 mV of V_SD, 4.0 U_T, and its output current 1.5% below the curve that the DC check and the model took with vp on the reference diode. The convert bench's tail window sat in the power-up auto-zero, so the 742.7 and 770.8 mV that it printed were auto-zero figures.
     - Headroom at its edge at slow and cold, most of model_agreement at slow_cold; no row saw it
     - Every bench's windows come from one frame table beside the deck builder (Conversion frame). The convert bench reads the tail over the second half of the first integration at 350 nA, edges 578 to 642, and prints it in mV and in U_T at the run's temperature; the project row tail_headroom holds it at least 5 U_T at every corner. The DC check takes each phase at its own gate voltages. The transconductor was redesigned for room and a straight curve (Transconductor at the top of the range): 162.6 mV, 6.91 U_T at slow_cold. The model's curve table has the common mode of vp as a third input.
     - convert bench at every corner (tail_headroom); ``signoff sim signoff/logmap.toml convert --corner slow_cold`` on 2026-12-23 read 6.906 U_T. DC check, scripts/ratio_dc.py (DC check of the ratio scheme). Model bench at every corner (model_agreement)
   * - DR24
     - ngspice's default gmin of 1 pS sank about 0.6 pA from vm in every converter transient; only the offset bench set 1e-15. Every code and model parameter carried it.
     - A simulator artefact larger than the kit's junction leakage in every figure
     - ``[spice] options = "gmin=1e-15"`` in both sign-off configurations, which signoff writes into every deck and into the header of every command bench; the offset bench's own setting is gone, and the DC check sets the same value. The typical codes moved from 12, 68, 127, 183, 234 to 13, 69, 128, 185, 236 (Simulator gmin in the converter benches).
     - Every bench through signoff; unit test Parse.test_deck_sets_gmin for the DC check
   * - DR25
     - cmp_n swings to vdda and drives an inv_1 on vddd; at fast, 70 C with vddd at 1.98 V and vdda at 1.62 V the review computed 75.4 nA from vddd through all of power-down, which no row reads.
     - Sleep current 11 times the analog power-down figure
     - cmp_n reaches the sequencer through cmp_shift, a level shifter from vdda into vddd whose only gate on cmp_n is an inverter on vdda, so no gate on vddd sees a vdda level (Sleep current through the comparator receiver). At fast, 70 C with vdda at 1.62 V and vddd at 1.98 V the sleep current fell from 75.17 nA to 5.43 nA, and vddd's current through HOLD from 70.67 nA to 0.96 nA. The project row sleep_current holds vdda and vddd together to 100 nA at fast_hot with each supply at 1.62 V and 1.98 V, and the power bench prints vddd's current through HOLD (vddd_hold_na).
     - powerdown bench at fast_hot over the four supply points (sleep_current); power bench (vddd_hold_na); unit tests HoldWindow; shifter bench benches/cmp_shift.sp in make crossings. ``signoff sim`` runs of 2026-12-24, and the CI run of commit 79bdb00 (sleep_current 5.13 to 7.26 nA)
   * - DR26
     - The comparator bench feeds 2.5 nA into one pfet unit where the bias block gave 5 nA (7.5 nA since the pfet reference has six units), and two comments gave the transconductor's tail as 20 nA and the comparator's as 10 nA.
     - Trip delays of the crossings record at half bias or less
     - The comments now give 60 nA and 30 nA, the currents of the six-unit reference. The comparator bench feeds the bias block's 7.5 nA into its pfet unit, and the crossings that rest on it were rerun: the trip delays at typical, slow_cold and fast_hot read 3.94, 4.32 and 3.41 us (Crossings).
     - comparator bench at every corner (hold_clamp); ``make crossings`` and ``signoff sim signoff/logmap.toml comparator --corner typical,slow_cold,fast_hot``, 2026-12-24
   * - DR27
     - The 200-seed offset record reads the comparator's sign backwards; the review puts the cause in the off az_cmp nfet leaking cin towards ota (estimate, not run).
     - offset_200_seeds, 9 of 200 at fast_hot
     - A run shows the cause: in a copy of the sample-13 deck at fast_hot the off az_cmp nfet drew 7.34 pA out of cin from HOLD to the trip, 0.31 mV at the input against the bench's 0.344 mV comparator part, and an ideal switch opening 2 us after az_cmp left 0.026 mV (Comparator trip moved by the az_cmp switch's leak). The az_cmp switch is now a T switch whose middle node is held at pbias while open, drawn under the comparator. The 200-sample record now reads the comparator part's sign right (a positive part is an early trip). The offset bench starts from a converged operating point (Newton limit of 2000 steps) rather than ngspice's transient fallback.
     - offset bench at slow_cold and fast_hot, 20 samples each (offset_after_autozero, 0.083 to 0.273 mV in the CI run of commit 79bdb00); ``make offset-200`` (Offset over 200 mismatch samples)
   * - DR28
     - The model's ramp had 2000 points on one grid for both sweeps, so an ideal converter read 0.10 to 0.11 LSB of DNL through the same analysis, and model_dnl at slow_cold (0.482 against 0.5) was inside the sampling error.
     - model_dnl met by less than its resolution
     - The ramp has 8000 points each way. The bench prints the DNL of an ideal converter through the same analysis on the same ramp as dnl_resolution_lsb, 0.027 LSB.
     - Unit tests Resolution.test_bench_ramp (under 0.05 LSB at the bench's point count) and Resolution.test_coarse_ramp_misses_the_bound; model bench
   * - DR29
     - The model's noise was sqrt(kT/C_az), 31.5 uV at typical, where the noise bench gives 65 to 75 uV, and the comparator's sample was missing.
     - A model parameter that no bench measured
     - Both samples come from a .noise run in the model bench's own folder: the transconductor's, applied when az opens, and the comparator's, applied when az_cmp opens (65.8 and 131.8 uV at typical, 61.2 and 124.6 uV at slow_cold, model bench runs of 2026-12-23).
     - Unit tests Model.test_transconductor_noise_reaches_the_codes and Model.test_comparator_noise_reaches_the_codes; model bench
   * - DR30
     - delivered(), read_static() and parameters() had no known-answer tests, and the transconductor's table stopped at vaz + 0.7 V with look-ups outside it clamped silently.
     - Measurement code that could be wrong by a factor of 2 unseen
     - Known-answer tests for each. The table runs from vo1 at 0 V to vdda - 0.2 V, and its input reaches down to 50 mV below the negative of the top level, because auto-zero after a frame over the range starts with vo1 high. Every look-up outside it is counted, a count above zero fails the run and names the input that left the table, and the bench prints table_outside and the peak of vo1 above vaz.
     - Unit tests Delivered, ReadStatic, ReadCurve, Parameters, InputRange and Model.test_narrow_table_is_counted; model bench (table_outside 0 at typical and slow_cold on 2026-12-23). Under the planted ladder fault the model bench at typical printed model_dnl 0.526 LSB with no look-up outside (``signoff sim`` on a patched copy, 2026-12-24), where the narrower input range had stopped it on 10267 look-ups below -0.35 V
   * - DR31
     - The sequencer testbench's cmp glitch misses the window between the trip and the next clock edge, and the reset test lowers en as clk and cmp become known, samples at points only and runs on a separate Yosys netlist.
     - Logic faults that the signed-off rows pass
     - Both sequencer testbenches force a second 100 ns cmp pulse after the clamp has parked cmp, placed from the clock edge that follows the trip. One ends before that edge (200 ns before it in the model testbench, 100 ns in the unit testbench) and the other starts 5 ns after it. The reset bench simulates the routed netlist of make build. en is driven low while clk and cmp are still unknown, and every output is checked 1 ns later and at every change from then on. A trip latch that toggles on every rising edge of cmp and registers cleared on a clock edge are kept as planted faults (Sequencer, Planted faults).
     - Unit tests Faults.test_clean_sources_pass, Faults.test_toggling_trip_latch_is_caught and Faults.test_synchronous_reset_is_caught. Sequencer bench (sequencer_bench, 0 failures in 475663 checks) and reset bench on the routed netlist (0 unknown outputs), run by hand on 2026-12-24. Sign-off faults sequencer_toggle_trip_latch and sequencer_synchronous_reset on the sequencer_bench row
   * - DR32
     - The sleep figures are for en held low since power-up, and their vdda and vddd sums leave out the sequencer's leakage on vddd.
     - Sleep current understated; no row missed
     - Datasheet and sleep_current's about text say both.
     - None; documents only
