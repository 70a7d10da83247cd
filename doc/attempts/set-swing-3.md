# Set swing in mismatch, attempt 3: the reference ratio between the bounds

Target: as in attempt 1, and the set swing within about 20% of its typical value over the five corners.

## Change

MR went from 9 um to 10 um by 0.5 um, a ratio of 1.25 against MAP and MAN together. The ratio has a bound on each side. At 1.125 the upward current with no swing was a seventeenth of the detector's tail, and samples whose detector set 24 to 26 mV a side stayed dead after the start burst (failure note "Tail gate kicked at enable, and a detector too weak to restart the core"). At 1.375 the larger swing moved the transient frequency 2.06% from the AC zero phase at tt and ff_hot, past the ac_agree_code0 limit. At 1.3125 it was 1.97%.

## Runs

| Run | Figure |
|---|---|
| margin bench, 40 samples at ss_hot, extracted core (`signoff sim signoff/lucai.toml margin --corner ss_hot`, 03:26 to 03:32 UTC on 2026-12-25) | mean 73.9 mV a side, one sigma 10.8 mV (14.6%), from 45.4 mV (sample 2) to 91.6 mV (sample 30) |
| startup bench at the five corners, same circuit in a second worktree, 03:24 to 03:27 UTC | 49.6 mV (ff_cold) to 81.2 mV (ff_hot) a side against 63.5 mV at tt, -22% and +28% |

## Result

Neither target is met. The ratio is held between the two bounds, so the spread can only fall with a better-matched detector, and attempt 1 showed that a larger one costs 11% of code 0 through its gates on Y. The set swing stays listed in signoff/pending with these figures.
