# Margin rows, attempt 1: revised core as signed off

Rows: margin_gm_code0, margin_gm_code31 (at least 1.5), margin_f_code0 (above 660 MHz), margin_f_code31 (below 540 MHz), 40 fixed-seed mismatch samples at ss_hot, schematic.

Circuit: the revised core of this tree (24-unit tail started with TG on NB, rectifier gates on YP and YN). Run: the margin bench in `signoff run signoff/lucai.toml` at 04:53 UTC, figures read from build/signoff/lucai/spec/margin/ss_hot_sample_N/post.log. An earlier run of the same circuit at 04:21 UTC gave the same samples.

| Figure | Worst of the samples that ran | Samples without a figure |
|---|---|---|
| gm ratio, code 0 | 1.81 (sample 19) | 1, 5 and 37: no oscillation after the start burst |
| gm ratio, code 31 | 1.32 (samples 3, 8 and 19) | 1, 5 and 37 |
| f, code 0 | 678.5 MHz (sample 10) | 1, 5 and 37 |
| f, code 31 | 391.2 MHz (sample 28) | 1, 5 and 37 |

Without mismatch the same bench at ss_hot gives 2.51 and 1.85 for the two ratios and 699.5 and 375.2 MHz.
The cause of the three dead samples is in doc/failures/core-detector-offset.md.
