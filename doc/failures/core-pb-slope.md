# Frequency follows PB more steeply with low R and C

At slow, 1.6 V, 105 C the 40 samples of the earlier bias moved code 0 by a sigma of 36 MHz with low R and C and 12 MHz with high R and C, for the same PB sigma of 21.5 mV.

We repeated it without mismatch by making the PB diode M14 10% wider in a copy of the margin deck (`alter` of its multiplier before the transient), which lowers every PB-driven current by about 9%. The runs were the margin bench and that copy at ss_hot and at ss, 1.6 V, 105 C with high R and C, on the extracted core with the eight fixed X units, at 00:05 UTC.

| R and C | PB (V) | PB shift (mV) | code 0 (MHz) | code 0 shift | slope (MHz/mV) |
|---|---|---|---|---|---|
| low | 0.437 | +13.9 | 727.1 | -1.50% | 0.78 |
| high | 0.286 | +19.9 | 741.5 | -0.60% | 0.22 |

The bias bench at the same two corners gives a unit current of 9.6 uA with low R and C and 21.5 uA with high R and C. The switched MIM is the beta multiplier's resistor, so the unit current goes roughly as the square of the MIM capacitance, and the kit's low and high MIM corners set it more than twice apart.

Two effects add up to the factor of 3.5. At half the current the PB mirror devices run at a smaller overdrive, so a millivolt of PB moves their current by more (14 against 20 mV for the same 9%). The resonator's devices also sit nearer weak inversion, where gm follows the current almost linearly, so the same 9% of current moves code 0 by 1.5% rather than 0.6%.

## Fix

The slope itself stays, because it comes from the bias current that the switched-MIM bias sets at that corner. What it multiplies was cut instead: the matched bias lowers the PB sigma from 21.5 mV to under 5 mV, so the spread of code 0 due to PB falls to about 4 MHz at ss_hot.
