Crossings
=========

The sign-off corners move process, supply and temperature together, with vddd equal to vdda and the resistors and capacitors at the same extreme as the transistors. The specification's ranges (1.62 to 1.98 V, 0 to 70 C) also allow the crossings below, which no sign-off corner reaches. Each block's shortest bench was run once at each of them, without mismatch.

``make crossings`` runs scripts/crossings.py. It writes a configuration under build/crossings/ that includes signoff/logmap.toml, adds the benches of the two level shifters and one corner for each crossing, and runs ``signoff sim`` on the seven benches at each corner with ``--samples 0``. Every row that a bench feeds is therefore judged by signoff at the crossing. The powerdown bench also runs at vddd of 1.62 V and 1.98 V at each crossing, because its crossing row sets them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdda
     - vddd
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.62 V
     - 1.62 V
     - 0 C
     - high
   * - fast_hot_low_supply
     - ff
     - 1.62 V
     - 1.62 V
     - 70 C
     - low
   * - fast_hot_vddd_low
     - ff
     - 1.98 V
     - 1.62 V
     - 70 C
     - low
   * - fast_hot_vddd_high
     - ff
     - 1.62 V
     - 1.98 V
     - 70 C
     - low
   * - slow_cold_vddd_low
     - ss
     - 1.98 V
     - 1.62 V
     - 0 C
     - high
   * - slow_cold_vddd_high
     - ss
     - 1.62 V
     - 1.98 V
     - 0 C
     - high
   * - slow_passives_low
     - ss
     - 1.62 V
     - 1.62 V
     - 0 C
     - low
   * - fast_passives_high
     - ff
     - 1.98 V
     - 1.98 V
     - 70 C
     - high

slow_cold is the sign-off corner of that name. It is listed so that the other crossings can be read against it.

Results
-------

Every row that signoff judged was met at every crossing: both loop margins, autozero_noise, powerdown_current, powerdown_supply_crossing and hold_clamp. offset_after_autozero is set over mismatch samples, so it was not judged without them; the offset bench's figures stand in the last table.

.. list-table:: Loop margins (rows transconductor_loop_margin and comparator_loop_margin, at least 60 deg)
   :header-rows: 1

   * - Crossing
     - Transconductor
     - Comparator
     - Transconductor, boosted
     - Comparator, boosted
     - Comparator loop equilibrium
     - Tail V_SD
     - Verdict
   * - slow_cold
     - 91.6 deg
     - 91.3 deg
     - 91.9 deg
     - 91.0 deg
     - 0.469 V
     - 235 mV
     - met
   * - fast_hot_low_supply
     - 91.6 deg
     - 89.8 deg
     - 92.0 deg
     - 89.4 deg
     - 0.358 V
     - 1054 mV
     - met
   * - fast_hot_vddd_low
     - 91.6 deg
     - 89.1 deg
     - 92.0 deg
     - 88.6 deg
     - 0.359 V
     - 1409 mV
     - met
   * - fast_hot_vddd_high
     - 91.6 deg
     - 89.8 deg
     - 92.0 deg
     - 89.4 deg
     - 0.358 V
     - 1054 mV
     - met
   * - slow_cold_vddd_low
     - 91.6 deg
     - 91.2 deg
     - 92.0 deg
     - 90.8 deg
     - 0.471 V
     - 589 mV
     - met
   * - slow_cold_vddd_high
     - 91.6 deg
     - 91.3 deg
     - 92.0 deg
     - 91.0 deg
     - 0.469 V
     - 235 mV
     - met
   * - slow_passives_low
     - 91.5 deg
     - 91.1 deg
     - 91.8 deg
     - 90.8 deg
     - 0.469 V
     - 242 mV
     - met
   * - fast_passives_high
     - 91.7 deg
     - 89.4 deg
     - 92.2 deg
     - 88.9 deg
     - 0.359 V
     - 1400 mV
     - met

.. list-table:: Noise (row autozero_noise, at most 100 uV, a .noise estimate) and power-down current (rows powerdown_current and powerdown_supply_crossing, at most 100 nA)
   :header-rows: 1

   * - Crossing
     - Input noise
     - Comparator part
     - Integrator gain
     - Power-down current
     - Verdict
   * - slow_cold
     - 65.4 uV
     - 19.0 uV
     - 6.63
     - 0.224 nA
     - met
   * - fast_hot_low_supply
     - 75.1 uV
     - 18.3 uV
     - 7.68
     - 4.94 nA
     - met
   * - fast_hot_vddd_low
     - 75.5 uV
     - 18.0 uV
     - 7.85
     - 6.81 nA
     - met
   * - fast_hot_vddd_high
     - 74.6 uV
     - 18.3 uV
     - 7.68
     - 4.94 nA
     - met
   * - slow_cold_vddd_low
     - 65.6 uV
     - 18.1 uV
     - 6.97
     - 0.328 nA
     - met
   * - slow_cold_vddd_high
     - 64.7 uV
     - 19.0 uV
     - 6.63
     - 0.224 nA
     - met
   * - slow_passives_low
     - 69.7 uV
     - 16.2 uV
     - 8.26
     - 0.224 nA
     - met
   * - fast_passives_high
     - 70.4 uV
     - 20.7 uV
     - 6.38
     - 6.81 nA
     - met

.. list-table:: Comparator (row hold_clamp, at most 10 mV), level shifter (no row) and offset bench without mismatch (its row is set over mismatch samples)
   :header-rows: 1

   * - Crossing
     - Trip delay
     - Trip level
     - cmp_n drop, clamped
     - Supply in HOLD, clamped
     - Shifter rise, fall
     - Shifter vdda current, high, low
     - Offset residual, frame, settle
   * - slow_cold
     - 4.32 us
     - 0.285 mV
     - 0.004 mV
     - 37.2 nA
     - 1.33, 2.97 ns
     - 5.0, 5.5 pA
     - 0.121 mV, 0.035 mV, 2.1 uV
   * - fast_hot_low_supply
     - 3.51 us
     - 0.751 mV
     - 0.004 mV
     - 40.2 nA
     - 0.88, 1.80 ns
     - 22.5, 18.2 pA
     - 0.149 mV, 0.069 mV, 0.0 uV
   * - fast_hot_vddd_low
     - 3.39 us
     - 0.842 mV
     - 0.000 mV
     - 41.4 nA
     - 0.61, 1.49 ns
     - 30.5, 25.7 pA
     - 0.197 mV, 0.130 mV, 0.0 uV
   * - fast_hot_vddd_high
     - 3.52 us
     - 0.749 mV
     - 0.009 mV
     - 40.2 nA
     - 0.82, 1.70 ns
     - 22.5, 18.1 pA
     - 0.187 mV, 0.068 mV, 0.0 uV
   * - slow_cold_vddd_low
     - 4.22 us
     - 0.390 mV
     - 0.010 mV
     - 37.4 nA
     - 0.97, 2.18 ns
     - 7.6, 9.3 pA
     - 0.156 mV, 0.072 mV, 1.0 uV
   * - slow_cold_vddd_high
     - 4.33 us
     - 0.286 mV
     - 0.004 mV
     - 37.2 nA
     - 1.16, 2.46 ns
     - 5.0, 5.5 pA
     - 0.137 mV, 0.035 mV, 2.1 uV
   * - slow_passives_low
     - 4.32 us
     - 0.303 mV
     - 0.004 mV
     - 37.2 nA
     - 1.33, 2.97 ns
     - 5.0, 5.5 pA
     - 0.151 mV, 0.053 mV, 0.7 uV
   * - fast_passives_high
     - 3.41 us
     - 0.796 mV
     - 0.000 mV
     - 41.4 nA
     - 0.53, 1.29 ns
     - 30.5, 25.7 pA
     - 0.179 mV, 0.090 mV, 0.1 uV

The power-down current moved by less than 0.001 nA between vddd of 1.62 V and 1.98 V at every crossing (powerdown bench at both levels), so one figure is given for each.

Findings
--------

No row was missed at any crossing.

The comparator's trip delay on its testbench is 3.4 to 4.3 us at every crossing, under one clock (6.25 us). No row holds it. It moves by about 0.15 clock between the fast, hot and the slow, cold crossings. The trip level is 0.29 to 0.84 mV of vo1 above the auto-zero level, an early trip of at most 0.09 mV at the transconductor's input.

The level shifter switched at every crossing. Its slowest edge was 2.97 ns (slow transistors at 0 C and 1.62 V, the fall), and its largest static current 30.5 pA from vdda (fast and hot with vdda at 1.98 V).

Without mismatch the offset bench's residual stays at 0.12 to 0.20 mV over the crossings, the largest at fast and hot with vdda at 1.98 V and vddd at 1.62 V.

Runs
----

The comparator's four columns come from the comparator bench biased as the bias block biases it (7.5 nA into one pfet unit), with the az_cmp switch of Comparator trip moved by the az_cmp switch's leak. They were run with ``signoff sim`` of the comparator bench alone on the configuration that scripts/crossings.py writes, at the eight crossings with ``--samples 0`` (2026-12-24, the tree at commit a82a872 with uncommitted changes). At the sign-off corners the same bench read trip delays of 3.94, 4.32 and 3.41 us and trip levels of 0.555, 0.285 and 0.842 mV at typical, slow_cold and fast_hot (``signoff sim signoff/logmap.toml comparator --corner typical,slow_cold,fast_hot``, same day and tree). The bench earlier fed 2.5 nA into the unit, a third of the converter's bias, and read trip delays of 8.5 to 9.8 us. Every other figure here comes from ``make build layout`` and ``python3 scripts/crossings.py --jobs 4`` (the command of ``make crossings``, with four crossings side by side) on a clean clone of commit 8e31a72, run on 2026-12-23, with the drawn blocks extracted as in the sign-off: each crossing's runs are in build/crossings/NAME/ and its output in build/crossings/NAME.log. An earlier run of the same script on the schematic of commit 696aaa5 (2026-12-22) found the offset bench without a figure at every crossing and at typical, because its comparator never tripped on the slow fall of that bench; the offset bench was rebuilt since, and the figures above replace that run's.
