# Set swing in mismatch, attempt 2: a larger reference ratio

Target: as in attempt 1. The rectifier's offset against the reference sets most of the spread, about 12% of the swing with the 9 um reference, and the mirrors about 4% (failure note "Set swing spread in mismatch").

## Change

MR went from 9 um to 11 um by 0.5 um, a ratio of 1.375 against MAP and MAN together, which lowers the swing's sensitivity to an offset from 3.1% to 2.15% per mV. Y carries no more gate.

## Runs

| Run | Figure |
|---|---|
| margin bench, 40 samples at ss_hot, extracted core (`signoff sim signoff/lucai.toml margin --corner ss_hot --samples 40`) | mean 81.9 mV a side, one sigma 8.1 mV (9.9%) |
| startup bench at the five corners | swing 56 to 92 mV a side, a third above the 9 um reference at every corner |

## Result

The spread met its target, but the swing rose by a third everywhere, which takes room from M5 at ff_hot and M4 at ss_hot, where the swing is largest. The change was not kept, so the spread stays at about 12 to 16% and is listed in signoff/pending.
