Design review findings
======================

The plan was read against the specification before any circuit was drawn, and later again after the first netlists. Each finding below is kept with its failing case, its severity, the fix taken in the design and the bench or run that now covers it. Figures quoted here come from schematic simulations in the runs named in the last column (the CI run of the sign-off configuration), at the typical corner unless a corner is named.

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
     - I_os is trimmed from the simulated converter (three units and a stack of two against the tail's eight), and the synchroniser latency is taken off the count. 350 nA reads 197 at typical, 187 at slow, 0 C and 207 at fast, 70 C, the corner of highest gain.
     - convert bench at every corner (code_350n, over_350n)
   * - DR5
     - Auto-zero of 128 clocks at normal bias is 2.3 time constants, so a frame after silence reads 8 to 59 LSB high and one after 1 uA 6 to 9 LSB low.
     - Breaks continuous conversion
     - The first 64 clocks of every auto-zero run at the 4x boost. The count runs on the level of the synchronised trip, so a comparator already tripped at de-integration start gives code 0.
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
     - The case holds, and the spread is larger than the mirrors alone give, because the transconductor's offset moves its auto-zero point along a curved characteristic. Five seeded samples a corner spread the 350 nA code by about 7% either way (220 to 252 at fast, 70 C with the 350 nA code at 226 without mismatch). I_os was raised about 8%, so that the nominal code at fast, 70 C is 207, and the five samples there now read 198 to 214.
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
