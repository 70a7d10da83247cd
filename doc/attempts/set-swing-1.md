# Set swing in mismatch, attempt 1: a larger detector

Target: one sigma of the set swing at most 10% of its mean over the 40 mismatch samples at ss_hot, on the extracted core. With MAP and MAN at 4 um by 0.5 um, MR at 9 um by 0.5 um and mirrors at L = 1, it was 16%.

## Change

MAP and MAN became four 4 um by 1 um units each and MR eleven, an 11 to 8 ratio, and the six mirror devices went to 12 um by 2 um.

## Runs

| Run | Figure |
|---|---|
| scratch deck of lucai_level alone in a behavioural loop, 40 samples at ss_hot | mean 61 mV, one sigma 7.2% |
| tune bench at tt, extracted core (`signoff sim signoff/lucai.toml tune --corner tt`) | code 0 at 634.1 MHz, against 714.0 MHz with the small detector |

## Result

The spread met its target in the scratch deck, but the detector's gates on YP and YN cost 11% of code 0, which the tuning rows cannot spare. The detector went back to its small devices and the mirrors kept L = 2 (failure notes "Larger detector with the old mirrors" and "Matched detector loading Y").
