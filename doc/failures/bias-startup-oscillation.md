# lucai_bias: start-up loop oscillates while REF is stopped

The first level-sensitive start-up pulled PCORE to VSS through M5, with START set by a trickle pull-up against M6 on NCORE. In the bias bench on the schematic it settled within 1.02 us of REF at every corner, but while REF was stopped START swung by 0.27 to 0.60 V peak to peak with a period of 44 to 108 ns. It did so for the whole 10 us before a late REF and from time zero with a settled supply.

With REF stopped the switched resistor is open, so the start-up alone holds the loop near the trickle current. That loop ran through PCORE, which carries 1.6 pF to keep the beta multiplier stable, and through START, a high-impedance node with a gain of several hundred. Two slow poles with that gain oscillate. Making START the dominant pole would have needed several picofarads there and would have slowed the release.

M5 now takes its current from the PCORE diode and delivers it into NCORE as a source follower. The start-up loop closes through NCORE, a fast node, so it is quiet with REF stopped. Because M5's current also passes M3, PCORE waits near its running level, and the loop comes up soon after REF starts. With M5 fed from VDD into NCORE the worst settling time was 1.37 us, and with the current from PCORE it is 1.03 us (ss_hot).
