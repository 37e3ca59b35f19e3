False trips in the model
========================

With the comparator's sampled noise added to the model, two conversions of the 8000-point ramp at typical read code 0, and the look-ups of the transconductor's table went outside it 18 times as vo1 ran away afterwards. The model predicts the comparator's trip at each clock edge from vo1's level and slope. At the opening of az_cmp vo1 sits microvolts from the comparator's level with a slope of picoamperes, and a trip predicted there fired within the first clock of integration. Nothing withdrew a pending trip once vo1 turned upward. The same weakness was in the model before, and the noise sample made it show.

The model now predicts trips in de-integration only, which is the only phase where the sequencer reads cmp, and withdraws a pending trip at the next edge where vo1 is rising. The rerun of the ramp on the parameters of the same typical run read no code 0 and no look-up outside the table (INL 4.66 LSB, DNL 0.29 LSB on the previous transconductor). No unit test holds this case yet.
