# Weak start at ff_cold

The startup bench at ff_cold (1.95 V, -40 C, low R and C) gave no oscillation from the EN edge at code 31, and at code 0 an amplitude of only 27 mV a side that was still growing 350 ns after EN. The tune bench at the same corner ran at every code, because there the oscillation starts at code 0 and is carried on as the code steps up. The runs were the startup and tune benches of a whole sign-off on the schematic.

The bias gives its lowest unit current at ff_cold (7.1 uA, bias bench), so the tail and the pair's gm are lowest while the loss of the halves is not, and X sits at about 0.59 V, which leaves the tail near 0.06 V. Exploratory AC decks put the net conductance with the pair on at about -0.05 mS at code 0 and positive at code 31.

The same measurement first reported a start-up time of 0.1 ns at code 31, taken from numerical noise. The rise-time measurement now refuses a final amplitude under 5 mV, an amplitude that still moves by more than 10%, or one that reaches its final value only at the end of the record, and the frequency measurement refuses a signal that swings less than 1 mV.

The start-up at ff_cold is not fixed. It shares its cause with the slow corners: the pair's gm depends on the tail's headroom under X, and the constant-gm bias lowers I_U at the fast corner.
