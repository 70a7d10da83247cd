# Via pads on the bank's shields and met1 tracks

The first drawing of the bank's VSS shields and met1 tracks failed DRC in both banks and in the core.

A shield was a 0.14 um met2 line with a via2 at its foot, and each met1 track met its tab through a via1 and via2 in a square 0.32 um met2 pad. Neither gave the via2 the met2 overlap that via2.4a asks for in one direction. The first fix, a 0.36 by 0.46 um pad under the shield's vias as well, came 0.13 um from the neighbouring met2 tracks, which broke met2.2.

The track pads are now 0.36 by 0.46 um, long along the track. A shield keeps a 0.30 by 0.42 um met2 pad for its via2 and takes its via1 inside it, with its own met1 pad. Both banks and the core are clean.
