# Code-31 margin, attempt 3: the pair's gates coupled for AC alone

Target: margin_gm_code31 at least 1.5 in every one of the 40 samples at ss_hot on the extracted core. The margin check of 02:51 to 02:57 UTC on 2026-12-25 (`signoff sim signoff/lucai.toml margin --corner ss_hot`, the tree with CN and MR at 11 um) met it in 39 samples and gave 1.449 in sample 40, whose code-0 ratio was also the lowest (1.598).

## Cause

The margin deck of sample 40, stopped at its pair-on operating point, has YN 56 mV above YP. With the pair off the halves alone put 29 mV between them, and the cross-coupled pair, whose gates take each other's drain at DC, roughly doubled it. The pair then carries 101 and 39 uA, and its negative conductance falls by about a fifth. Samples 1 and 16 sit within 2 mV of balance and give 1.72 and 1.73. The tail current is the same in all three (140 to 143 uA).

## Change and runs

A scratch copy of the deck of sample 40 and of sample 16 drove each pair gate from the other Y node through a capacitor and biased it from its own drain through a resistor, so that the pair cannot regenerate the halves' offset at DC. Ideal elements were used so that the mismatch draws stay those of the samples. The margin post was run on each copy.

| Coupling | Sample 40, codes 0 and 31 | Sample 16, codes 0 and 31 |
|---|---|---|
| none (the bench) | 1.598 and 1.449 | 1.882 and 1.731 |
| 200 fF and 200 kohm | 1.572 and 1.442 | 1.624 and 1.497 |
| 500 fF and 1 Mohm | 1.720 and 1.578 | 1.777 and 1.632 |

## Result

With 500 fF and 1 Mohm the worst sample clears 1.5 and the spread between the two samples falls from 0.28 to 0.05, at about 6% of the balanced ratio lost to the coupling divider. This needs two MIMs of about 250 um2 and two resistors of about 1 Mohm in the drawn pair, and the bank weights set again for the added load on Y, which was not done. The pair is unchanged, so margin_gm_code31 stays missed at 1.449 and is listed in signoff/pending.
