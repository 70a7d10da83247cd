# Amplitude control winding down after the start burst

The margin bench's deck, run alone at ss_hot with seeds 1 and 5 and the revised core's control, shows how the dead samples die. TG rests at 0.70 V (NB) and is lifted to 0.77 V by the EN edge. The start burst reaches 500 to 700 mV differential, and the control pulls TG down at 8 to 13 mV/ns. The envelope lags the tail by a few nanoseconds near the point where the oscillation stops, so TG passes that point (about 0.62 V at code 0) and reaches 0.60 V before the swing falls to its set level. The oscillation dies about 25 ns after EN.

With no swing the control raises TG by only 0.27 mV/ns (seed 5), and by 0.07 mV/ns with the 31 mV offset between YP and YN of seed 1, which the rectifier reads as swing. The detector compares a rectifier that reads a 40 mV swing as a 12.5% rise in its current, so the upward current with no swing is about a seventeenth of the downward current in a burst. That ratio, not the detector's offset alone, sets how long a dead core stays dead.

We gave the control a loop filter and three times the detector current:

- RI (about 7.5 kohm) sits between TG and CI (0.8 pF), so the detector's current also steps TG by RI times that current. In the burst this step cuts the tail at once, and when the swing collapses it goes back at once, while CI moves only a little. TG still dips to 0.60 V for a few nanoseconds, but CI stays near the running value and the oscillation holds.
- MD is three quarters of a unit and the four pfet loads and the nfet mirror are scaled with it, so the upward rate with no swing is three times what it was.

With seeds 1, 5, 19 and 37 the core then ran through the burst at code 0 and settled at 37 to 70 mV a side. The step from code 0 to code 31 in the same deck still stopped the oscillation, because code 31 needs a higher TG than code 0 holds, and the control restarted it 40 to 125 ns later. In the full margin check all 40 samples oscillated at both codes.

This control is the one in the tree. Its detector switch first seemed to move the margin bench's AC reference (see "Detector current lifting TG off its start value"), until the bench was made to run that reference with the control enabled. The figures are in the record of the third margin attempt.
