# Port lines of a bank left of the column

With the Y banks moved to the left of the core's net column, the core failed met2.5 at the via1 of every B and VSS line of those banks.

The bank drew each port line from the column's x to its own right edge, which assumed that the column lies to its left. For a bank left of the column this gave a short stub beyond the bank's edge, away from the pads, and the vias down to the pads landed off the met2.

Each line now runs from its own pad to the column, on whichever side the column lies, and ends at the pad. The lines of the X banks became shorter too.
