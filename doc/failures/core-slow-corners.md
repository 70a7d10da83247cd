# No oscillation at the slow corners

The tune bench at ss_hot and ss_cold (1.6 V, high R and C) showed no oscillation at any code, while tt and ff_cold ran from 877 and 996 MHz at code 0 to 494 and 570 MHz at code 31. The runs were `signoff sim signoff/lucai.toml tune` at each corner on the schematic.

Exploratory AC decks at the same corners show why. X sits at V_GS1, about 0.69 V at ss_cold, and the pair's sources sit only 0.05 to 0.09 V below it, so the tail runs deep in triode and the pair gives about 0.8 mS against a resonator loss of 1.5 to 1.9 mS. Y sits at V_GS1 + V_GS2, about 1.54 V, so M4 has under 0.1 V and its output conductance adds to the loss at Y. At ss_hot the constant-gm bias also raises I_U to 15.8 uA, which raises V_GS2 further. Widening M2, widening the pair or adding tail units moved one margin at the cost of the other in every variant tried (six variants at ss_hot, ss_cold, tt and ff_cold).

This is not fixed. The stack V_GS(pair) + V_DS(tail) + V_GS2 + V_DS(M4) does not fit in 1.6 V with these devices. Candidates are a pair whose sources sit at VSS with EN switching its gates off X through a coupling network, a level shift through a DC current in Rf that moves X up without moving Y, or a lower-V_dsat PB mirror for M4. Each changes the architecture and needs its review.

## Fix in the revised core

The pair now sits on Y, where its tail has 0.3 V to spare at ss_hot, and M6 pushes 1.35 PB units through Rf, so X sits about 0.3 V below G and Y comes down with it. M2 was widened to 16 um for a lower V_GS2, M4 moved to L = 0.5 and the NB reference diode to W/L = 8, so M5 needs about half the V_dsat. The startup bench prints the least V_DS - V_dsat over the settled swing for M4, M5 and the tail at every corner.
