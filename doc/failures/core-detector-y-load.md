# Matched detector loading Y

The detector of "Larger detector with the old mirrors" (MAP and MAN of four 4 um by 1 um units, MR of eleven) met its aim in mismatch, but its gates sit on YP and YN. Each carries about 16 um2 of gate, against 2 um2 before, and at code 0 the Y node holds little else.

The tune bench on the extracted core at tt, with the matched bias and the 21 um pair, gave 634.1, 494.2 and 413.6 MHz at codes 0, 16 and 31 with the large detector and 714.0, 537.9 and 443.0 MHz with the 4 um by 0.5 um devices put back, everything else the same (`signoff sim signoff/lucai.toml tune --corner tt`, two working trees, 23:45 UTC). The large detector cost 11% of code 0 and 7% of code 31, and it also narrowed the range, since it weighs most where the bank adds least.

## Fix

MAP and MAN are 4 um by 0.5 um again and MR 9 um by 0.5 um, at the former 1.125 ratio. The six mirror devices keep L = 2, which halves their share of the spread and loads nothing. The spread of the set swing over mismatch is therefore still open.
