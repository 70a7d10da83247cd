# Wiring load on the gyrator gate

The extracted core put 24.6 fF of wiring on each G node, 7.8 fF of it to VDD, 7.7 fF to PB and 7.4 fF to VSS. A schematic run with that load on G alone moved code 0 at tt from 784 to 603 MHz, because Rf and the capacitance at G set the active inductor.

G had a met2 track between the VDD and PB tracks along the whole row, since M1 sat at the column end of the half and M6 at the far end.

M6 now sits first in the row, beside M1, and G has no track. A met2 line drops from M6's drain past M1's gate contact, which joins it in met2 at the gate bar, to the G heads of RF and RLS, and both resistors start right under it. Each G node carries 5.0 fF, with 0.44 fF from Y, none from X and 0.32 fF from the other G.

With Rf's G end under M6, its X end came to lie under M4, and the X track grew over the Y devices to reach it. X rose to 59.1 fF and its coupling to Y to 2.2 fF. The X end is now carried in met2 over RLS to M2's left edge before it rises, and X is back to 58.2 fF with 1.2 fF to Y.

Note that the gate join crosses the met3 drop of Rf's dummy. Drawn in met3, it shorted G to VSS, which LVS found, so it stays in met2.
