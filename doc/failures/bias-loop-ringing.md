# lucai_bias: beta multiplier rings with a slow degeneration node

In the first scratch runs at tt, PCORE swung between 0.26 and 0.71 V every REF cycle and the unit current wandered between 5.8 and 7.6 uA. A later version with 7 pF on RES_TOP, 0.85 pF on NCORE and only a depleted pfet_01v8 capacitor on PCORE rang with a period near 0.6 us and took about 2 us to settle.

The reservoir on RES_TOP shorts the degeneration above 1/(R C3). The loop gain there is roughly gm2/gm1, about 2, so whenever the RES_TOP pole was slower than the PCORE pole the loop was close to instability.

We made PCORE the dominant pole with an LVT MOS capacitor (M19, 1.6 pF), kept C3 at 3.2 pF and left NCORE without added capacitance. The loop now settles without overshoot within a few hundred nanoseconds.
