# Coupling between the bank's switch nodes

In the extracted core the bank bits did not add up as binary weights. With its switch off, a bit's switch node floats, so any capacitance from it to another bit's switch node changes that bit's weight whenever the other bit switches. The X bank had 6.8 fF between bits 0 and 1 and 25 fF between bits 3 and 4, and the Y bank 2.5 fF between bits 0 and 1, where X bit 0 is only 16 fF of MIM.

We found three sources by cutting the extracted bank into regions:

- The met2 tracks ran up each column at 0.45 um pitch, ordered by bit, so neighbouring bits ran side by side for the whole column, under the met3 bottom plates of other bits.
- The met1 bit buses under the array ran side by side at 0.3 um spacing, about 1 fF per pair of buses in the Y bank.
- A switch's drain stub crossed the buses of lower bits on its way up. The extraction rules value one crossing of a 0.28 um track over a 0.3 um bus at about 0.08 fF.

The layout now takes the following measures:

- The largest bits take whole outer columns in mirrored pairs, so that most columns carry a single track. Only the two centre columns mix bits.
- A column's tracks are spread over the tab, 0.9 um apart in the centre columns, with a VSS met1 shield between neighbours. Above the bottom dummy row the tracks run in met1, which couples to a foreign plate less than met2 does.
- A VSS met1 line lies between each pair of buses (bus pitch 1.0 um).
- Each switch is placed where its stub crosses no lower bus, near its own tracks, and the stubs and tracks are 0.14 um wide where they cross other buses.

The largest coupling fell from 25 to 3.0 fF in the X bank and from 4.7 to 1.6 fF in the Y bank, and the parasitic load on X bit 0's switch node from 13.1 to 9.6 fF. Bits 0 to 2 are still over the 5 % target, mostly because of the plates next to them in the mixed centre columns and the tracks that run past them.
