# Transient frequency below the AC resonance

With the first sizing the core at tt oscillated at 526 MHz at code 0 against an AC zero-phase frequency of 968 MHz, with about 195 mV a side. The run was an exploratory deck with an ideal 10 uA reference.

The pair switches its whole tail, and its fundamental current over a resonator loss near 1 mS gives more amplitude than the gyrator can follow. M1 and M2 compress well under 100 mV a side, so the effective gm1 gm2, and with it the frequency, falls.

The tail was cut to 16 units and M2 narrowed to 4 um, which brought the amplitude at tt to 126 mV a side at code 0 and 74 mV at code 31 (startup bench) and the gap to the AC frequency down to roughly 10% at code 0 (exploratory decks). It is not closed: the aim of 2% needs an amplitude inside the gyrator's linear range, which the tail alone cannot set with the ratio gm_p / G_res that the margin rows need. The next step is the peak detector on the tail that the architecture keeps as its fallback.
