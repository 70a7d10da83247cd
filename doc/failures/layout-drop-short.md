# Rf's gate drop on the Y array's drop

After Rf moved under the X group, LVS found G merged into Y in the half and in the core, with DRC clean.

Rf's G end now lies under the Y devices, and its met3 drop rises over the row to the G track. The Y array's spine sat at the array's right end, and its met3 drop to the Y track came down at the same x, so the two drops overlapped over the tracks between Y and G.

The array spines now sit left of their arrays, and the row refuses a met3 drop that meets another net's, so the script stops with the two nets' names instead of drawing a short. A fixed array's VSS drop takes the rightmost column that is free, which an X array of 25 units needed to keep off the VDD end of RLS. LVS matches again.
