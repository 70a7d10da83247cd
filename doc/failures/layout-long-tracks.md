# Wiring load on the resonator nodes

The first extracted core put 111.5 fF of wiring on each X node, against the 5 fF that the half's schematic estimates, and 13 fF of it ran between XP and XN.

Every net of a leaf cell had a met2 track across the whole row. In the pair the row is about 110 um long, so XP and XN ran side by side past devices that never connect to them.

Each track now ends at its last connection, counted from the side where the core feeds the cell, and the pair's interdigitated devices sit next to the core's net column. A VSS track lies between XP and XN. X fell to 97 fF a side and the XP to XN coupling to 3.3 fF. What is left is mostly the bank's top-plate straps and the tail node S under the pair, so the extracted core runs below the schematic's frequency until the circuit's sizing accounts for it.

In the revised core, with X banks of twice the units and the fixed MIMs as unit arrays, each X and Y node carries about 125 fF of extracted wiring, most of it from the met4 top-plate straps over the VSS bottom plates.

The present core carries 58 fF of extracted wiring on each X node and 43 to 44 fF on each Y node, with 36 X and 10 Y fixed units. The main steps were a small top-plate contact with short straps between pairs of rows, the Y devices grouped next to the column, X reached from its bank above the half instead of through the column, the pair drawn as one shared-diffusion chain with YP below and YN above it, and the Y banks placed beside the pair. Rf's X end is carried under the row to M2 before it rises, so that the X track stays off the Y devices.
