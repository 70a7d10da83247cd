# Bias stays off from a settled supply

A transient of lucai_bias and lucai_core at tt with VDD already at 1.8 V from time zero (a DC source, so ngspice starts from its operating point) left NB at 0.26 V and PB at 1.20 V after 12 us, with 7 uA drawn, and the core never biased. The same deck with VDD ramped from 0 V in 1 us started at once (NB 0.79 V, PB 0.54 V). The runs were exploratory decks with the kit models loaded directly.

The start-up latch was set by the supply ramp through C6 (START to VDD), so a supply that was already up gave it no edge, and the operating point that ngspice found was the zero-current state.

We replaced the latch with a level-sensitive start-up. M7 pulls START up with a trickle of 0.4 to 1.1 uA, and M6, a copy of M1, pulls it down once the loop carries more than that. While START is high, M5 feeds current from the PCORE diode into NCORE. No zero-current state is left, so a settled supply and a REF that starts late both end in a running loop. The bias bench now runs a settled supply and REF 10 us late besides the 1 us and 100 us ramps.
