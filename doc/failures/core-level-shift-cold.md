# Level shift without RLS

To keep M5 out of triode at ff, 1.95 V, 105 C with high R and C, we first took RLS out of the level shift, because its current grows with the supply, and carried the shift with M6 alone (4.8 um, then 6 um), with M2 at 24 um and M3 at six units. The runs were a scratch copy of the startup fixture at code 0, read over the settled swing, on the extracted core with the device sizes edited in its netlist.

M5 came back to 45 mV above V_dsat at ff, 1.95 V, 105 C, but M4 fell from 0.175 V to 17 mV at ss_cold. Y rose from 1.19 V to 1.35 V there, because the PB units carry least current at cold, and RLS was what held Y down at that corner. At ss, 1.6 V, 105 C with high R and C, M4 gained nothing, since the shift that M6 lost at 1.6 V cancelled what the wider M2 gave.

## Fix

RLS and M6 stay as they were. M8, an nfet with its gate on PB, takes current off G only where PB sits well above VSS, which happens at 1.95 V and not at 1.6 V. M2 carries less current at a larger width, with M5 cut from 18 to 13 units, so Y comes down at every corner while X stays where the shift puts it.
