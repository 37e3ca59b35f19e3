Crossings
=========

The sign-off corners move process, supply and temperature together, with vddd equal to vdda and the resistors and capacitors at the same extreme as the transistors. The specification's ranges (1.62 to 1.98 V, 0 to 70 C) also allow the crossings below, which no sign-off corner reaches. Each block's shortest bench was run once at each of them, without mismatch.

``make crossings`` runs scripts/crossings.py. It writes a configuration under build/crossings/ that includes signoff/logmap.toml, adds the level shifter's bench and one corner for each crossing, and runs ``signoff sim`` on the six benches at each corner with ``--samples 0``. Every row that a bench feeds is therefore judged by signoff at the crossing. The powerdown bench also runs at vddd of 1.62 V and 1.98 V at each crossing, because its crossing row sets them.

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

Every row that signoff judged was met at every crossing. The hold_clamp row was not measured, and the offset bench gave no figure (see Findings).

.. list-table:: Loop margins (rows transconductor_loop_margin and comparator_loop_margin, at least 60 deg)
   :header-rows: 1

   * - Crossing
     - Transconductor
     - Comparator
     - Transconductor, boosted
     - Comparator, boosted
     - Tail V_SD
     - Verdict
   * - slow_cold
     - 91.4 deg
     - 91.4 deg
     - 92.1 deg
     - 90.9 deg
     - 268 mV
     - met
   * - fast_hot_low_supply
     - 91.2 deg
     - 90.2 deg
     - 92.1 deg
     - 89.2 deg
     - 1087 mV
     - met
   * - fast_hot_vddd_low
     - 91.2 deg
     - 89.7 deg
     - 92.1 deg
     - 88.4 deg
     - 1442 mV
     - met
   * - fast_hot_vddd_high
     - 91.2 deg
     - 90.2 deg
     - 92.1 deg
     - 89.2 deg
     - 1087 mV
     - met
   * - slow_cold_vddd_low
     - 91.5 deg
     - 91.3 deg
     - 92.1 deg
     - 90.7 deg
     - 622 mV
     - met
   * - slow_cold_vddd_high
     - 91.5 deg
     - 91.4 deg
     - 92.1 deg
     - 90.9 deg
     - 268 mV
     - met
   * - slow_passives_low
     - 91.3 deg
     - 91.3 deg
     - 92.0 deg
     - 90.7 deg
     - 275 mV
     - met
   * - fast_passives_high
     - 91.4 deg
     - 90.0 deg
     - 92.2 deg
     - 88.7 deg
     - 1433 mV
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
     - 69.4 uV
     - 33.5 uV
     - 3.62
     - 0.165 nA
     - met
   * - fast_hot_low_supply
     - 77.4 uV
     - 32.2 uV
     - 4.21
     - 4.89 nA
     - met
   * - fast_hot_vddd_low
     - 77.7 uV
     - 31.8 uV
     - 4.27
     - 6.74 nA
     - met
   * - fast_hot_vddd_high
     - 76.8 uV
     - 32.2 uV
     - 4.21
     - 4.89 nA
     - met
   * - slow_cold_vddd_low
     - 69.2 uV
     - 32.1 uV
     - 3.79
     - 0.253 nA
     - met
   * - slow_cold_vddd_high
     - 68.7 uV
     - 33.5 uV
     - 3.62
     - 0.165 nA
     - met
   * - slow_passives_low
     - 72.2 uV
     - 28.3 uV
     - 4.58
     - 0.165 nA
     - met
   * - fast_passives_high
     - 74.2 uV
     - 36.8 uV
     - 3.43
     - 6.74 nA
     - met

The power-down current did not move with vddd at any crossing (equal to four digits at 1.62 V and 1.98 V), so one figure is given for each.

.. list-table:: Comparator (row hold_clamp, at most 10 mV) and level shifter (no row)
   :header-rows: 1

   * - Crossing
     - Trip delay
     - Trip level
     - cmp_n drop, clamped
     - Supply in HOLD, clamped
     - Shifter rise, fall
     - Shifter vdda current, high, low
   * - slow_cold
     - 9.77 us
     - -0.073 mV
     - 0.001 mV
     - 12.4 nA
     - 0.86, 0.95 ns
     - 5.0, 5.1 pA
   * - fast_hot_low_supply
     - 8.60 us
     - 0.219 mV
     - 0.001 mV
     - 15.3 nA
     - 0.59, 0.57 ns
     - 22.5, 18.1 pA
   * - fast_hot_vddd_low
     - 8.49 us
     - 0.257 mV
     - 0.008 mV
     - 16.4 nA
     - 0.40, 0.41 ns
     - 30.5, 25.7 pA
   * - fast_hot_vddd_high
     - 8.65 us
     - 0.213 mV
     - 0.001 mV
     - 15.3 nA
     - 0.60, 0.57 ns
     - 22.5, 18.1 pA
   * - slow_cold_vddd_low
     - 9.64 us
     - -0.030 mV
     - 0.002 mV
     - 12.4 nA
     - 0.49, 0.97 ns
     - 7.6, 8.9 pA
   * - slow_cold_vddd_high
     - 9.82 us
     - -0.077 mV
     - 0.001 mV
     - 12.4 nA
     - 0.83, 0.83 ns
     - 5.0, 5.1 pA
   * - slow_passives_low
     - 9.77 us
     - -0.076 mV
     - 0.001 mV
     - 12.4 nA
     - 0.86, 0.95 ns
     - 5.0, 5.1 pA
   * - fast_passives_high
     - 8.52 us
     - 0.252 mV
     - 0.001 mV
     - 16.4 nA
     - 0.41, 0.42 ns
     - 30.5, 25.7 pA

Findings
--------

The offset bench gave no figure at any crossing. Its comparator never tripped on the slow fall, so the measures t_trip and vo1_trip found nothing, and residual_mv, which rests on them, was not printed. The failure is not a crossing's. The same bench at the typical corner fails in the same way. There the G_m window leaves vo1 at 0.5786 V, the slow fall brings it only to 0.5317 V by the end of its window, 1.6 mV above the auto-zero level of 0.5301 V, and cmp stays low. offset_after_autozero, offset_before_autozero and diode_pair_mismatch therefore have no figure on this netlist.

signoff reported hold_clamp as not measured at every crossing, because a figure of 0.001 to 0.008 against a limit of 10 mV looks to it like a figure printed without its prefix. The bench entry of this netlist does not list cmp_drop_mv under as_printed. Read against the limit, every value is far inside it.

The comparator's trip delay on its testbench is 8.5 to 9.8 us at every crossing, longer than one clock (6.25 us). No row holds it. It is a code offset of one to two clocks that moves by about 0.2 clock between the fast, hot and the slow, cold crossings.

The level shifter switched at every crossing. Its slowest edge was 0.97 ns (slow and cold, vdda 1.98 V, vddd 1.62 V), and its largest static current 30.5 pA from vdda (fast and hot, vdda 1.98 V).

Runs
----

Every figure here comes from the schematic of commit 696aaa5 with scripts/crossings.py added, run on 2026-12-22 by ``python3 scripts/crossings.py``, two crossings side by side on one core each. The offset bench at typical was run by ``signoff sim signoff/logmap.toml offset --corner typical --samples 0`` on the same netlist, and the levels of vo1 come from a copy of that run's deck with measures of vo1 and cmp added.
