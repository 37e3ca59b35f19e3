False trips in the model
========================

With the comparator's sampled noise added to the model, two conversions of the 8000-point ramp at typical read code 0, and the look-ups of the transconductor's table went outside it 18 times as vo1 ran away afterwards. The model predicts the comparator's trip at each clock edge from vo1's level and slope. At the opening of az_cmp vo1 sits microvolts from the comparator's level with a slope of picoamperes, and a trip predicted there fired within the first clock of integration. Nothing withdrew a pending trip once vo1 turned upward. The same weakness was in the model before, and the noise sample made it show.

The model now predicts trips in de-integration only, which is the only phase where the sequencer reads cmp, and withdraws a pending trip at the next edge where vo1 is rising. The rerun of the ramp on the parameters of the same typical run read no code 0 and no look-up outside the table (INL 4.66 LSB, DNL 0.29 LSB on the previous transconductor). In Icarus runs of a ramp of 200 conversions on the ideal parameters, with vo1 falling slowly as az_cmp opens, test_no_false_trip_at_the_opening_of_az_cmp reads the ideal codes, and test_trip_predicted_in_every_phase_is_caught finds 38 codes of 0 and 12 look-ups outside the table in the model with tests/faults/model_trip_in_every_phase.patch applied.

That change had a consequence that the sequencer testbench found. A crossing outside de-integration is found only at the clock edge after it, and at 100 pA, below the range, vo1 crosses the comparator's level within the second half of integration. The crossing plus the trip delay then lay before the present time, and the model stopped on "the comparator trip fell behind the model's step" at 103.2 ms of the testbench (typical parameters of the six-unit bias). Outside de-integration such a crossing now raises cmp at once, at most one clock late, since the sequencer does not read cmp there. In de-integration a late trip still stops the model. The testbench then read 71 codes with no failure in 469257 checks (benches/sequencer.py, 2026-12-24).
