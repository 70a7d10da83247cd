# Resonator nodes coupled into the gyrator gate

In the first drawing of the revised half, the G track ran between the X and Y tracks for the whole length of the row, because G reaches from M1 at one end to M6 at the other. The extracted core put 4.5 fF from X and 4.4 fF from Y onto G, whose own load is mostly the gate of M1, and 7.0 fF between X and Y.

The gyrator closes its loop through the capacitance at G, so charge coupled into G from the nodes that it is meant to integrate changes the inductance directly.

G now takes the track nearest the devices, under VSS, and VDD separates X from Y. The coupling of G to X and to Y fell below 3 fF each, and X to Y fell to 5.8 fF.

In the present half M6 and M1 sit first in the row, the other Y devices next and the X devices after M2, and the tracks run Y, X, VSS, VDD from the devices upwards. The Y track ends where the X track begins, so neither passes the other's risers. G has no track and stays at the row's left end, between M6, M1 and the heads of Rf and RLS. The extracted core puts 0.44 fF from Y and no measurable charge from X onto G, and 1.2 fF between X and Y.
