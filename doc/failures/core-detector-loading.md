# Amplitude detector loading Y

The first amplitude control used rectifier devices of 4 um by 2 um, four per Y node. The transient then ran at 340 to 500 MHz at code 0 against a pair-on zero phase of 606 MHz in AC, and a lower set level lowered the frequency further. Exploratory decks at tt, with an ideal bias current.

The AC decks did not include the control, while each Y node carried over 100 fF of detector gate, more than the Y bank at code 0. The rectifier is now one 4 um by 0.5 um device per node (about 5 fF) with a quarter-unit tail, and the comparison in AC includes the control. The small devices match worse (sigma of roughly 3 mV), which moves the set level in mismatch, so the margin bench's samples carry the control as drawn.
