# Code-31 margin, attempt 2: a larger tail

Target: as in attempt 1.

## Change

The tail went from 24 to 28 units, about 1.17 times, well under the 1.75 times that runs a 205 MHz mode at ff_cold, and M7 went from 12 to 14 units to return half of it.

## Runs

| Run | Figure |
|---|---|
| margin bench at ss_hot without mismatch, extracted core | 2.14 and 1.94 at codes 0 and 31 (1.84 and 1.69 with 24 units) |
| whole `signoff run signoff/lucai.toml`, 00:31 to 00:50 UTC | samples 2 and 17 of the 40 at ss_hot dead through the code-0 window, ac_agree_code0 -4.93% at ss_cold |

## Result

The larger start burst drives the amplitude control past the sustaining tail, and the core dies for 100 ns or more (failure note "A larger tail leaves the core dead after the start burst"). The tail went back to 24 units. The nominal code-31 margin at ss_hot stays near 1.7, short of 1.8, and stands in signoff/pending.
