# Bias stays off from a settled supply

A transient of lucai_bias and lucai_core at tt with VDD already at 1.8 V from time zero (a DC source, so ngspice starts from its operating point) left NB at 0.26 V and PB at 1.20 V after 12 us, with 7 uA drawn, and the core never biased. The same deck with VDD ramped from 0 V in 1 us started at once (NB 0.79 V, PB 0.54 V). The runs were exploratory decks with the kit models loaded directly.

The start-up latch is set by the supply ramp through C6 (START to VDD), so a supply that is already up gives it no edge, and the operating point that ngspice finds is the zero-current state.

Every bench therefore ramps VDD from 0 V in 1 us, as the tile does at power-up, and the bias bench also covers a 100 us ramp. A start-up that also works from a settled supply (a brown-out, or a supply that rises before REF) is still to be designed.
