# lucai_bias: matched devices slow the start-up past 2 us

With the matched beta multiplier (M3 and M4 at L=8 W=16, M1 and M2 at L=8) and the MOS capacitors M19 on PCORE and M20 on PFILT kept at 1.6 pF each, the bias bench on the schematic gave a settling time of 2.64 us at tt, and at ss_hot the current was still outside its 5% band too late in the record for a figure. The current rose without overshoot, but slowly. The gates of M3 and M4 added about 2 pF to PCORE, the six long nfets about 1 pF to NCORE, and the gates of M10 and M11 raised the PFILT time constant from 120 to about 280 ns.

The gates of M3 and M4 now give PCORE more capacitance than M19 did, and the gates of M10 and M11 with R1 give PFILT its 120 ns, so M19 and M20 were removed. PCORE stays the dominant pole: a 0.5 uA, 50 ns kick into NCORE at ss_hot decays without overshoot on PCORE. The worst settling time over the five corners is 1.66 us at ss_hot (bias bench, schematic), against 1.05 us before the change. With REF stopped the loop holds the trickle exactly as before (26 nA peak to peak at ss_hot), so the start-up loop through NCORE stays quiet.
