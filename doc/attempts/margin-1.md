# Margin rows, attempt 1: revised core as signed off

Rows: margin_gm_code0, margin_gm_code31 (at least 1.5), margin_f_code0 (above 660 MHz), margin_f_code31 (below 540 MHz), 40 fixed-seed mismatch samples at ss_hot, schematic.

Circuit: the revised core of this tree (24-unit tail started with TG on NB, rectifier gates on YP and YN). Run: the margin bench in `signoff run signoff/lucai.toml` at 04:21 UTC, stopped once the margin samples had been written (its later benches were being edited), figures read from build/signoff/lucai/spec/margin/ss_hot_sample_N/post.log.

| Figure | Worst of the samples that ran | Samples without a figure |
|---|---|---|
| gm ratio, code 0 | 1.81 (sample 19) | 1 and 5: no oscillation after the start burst |
| gm ratio, code 31 | 1.32 (samples 3, 8 and 19) | 1 and 5 |
| f, code 0 | 678.5 MHz (sample 10) | 1 and 5 |
| f, code 31 | 384.3 MHz (sample 27) | 1 and 5 |

Without mismatch the same bench at ss_hot gives 2.51 and 1.85 for the two ratios and 699.5 and 375.2 MHz.
The cause of the two dead samples is in doc/failures/core-detector-offset.md.
