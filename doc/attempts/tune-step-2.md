# Tune step on the extracted core, attempt 2: bank units weighted to the measured curve

Row: tune_step, the largest frequency step between adjacent codes, at most 3%, extracted core, four corners.

Attempt 1 left the row at 3.88% (ss_cold), at the carries 7 to 8 and 15 to 16: the lower bits weigh less than binary, because an off bit's floating switch node keeps a fixed load to VSS (on X bit 0, 6.1 fF of wiring to VSS against 16 fF of MIM) that takes a larger share of a small bit's weight.

## Method

The bit weights were read from the tuning curve rather than from the extracted capacitances, because the banks on X and on Y both move the frequency, with different shares. For each run, a least-squares fit of (f(0)/f(code))^2 to a constant, one weight a bit and a square term in the code gives each bit's weight over 2^k times bit 0's (scratch script, not committed). Each candidate was drawn by layout/lucai_layout.py with its unit counts, extracted and merged as `make extracted` does, checked by LVS (`signoff run signoff/lucai_core.toml --only lvs`, all pass) and simulated with the tune bench (`signoff sim signoff/lucai.toml tune --corner C`) in a scratch work tree, 2026-12-24 15:27 to 15:56 UTC. The layout script drew every candidate below without a Magic DRC error.

## Runs

| Units X (bits 0 to 4) | Units Y | Largest step ss_cold | tt | ss_hot | ff_cold | Fitted weights / binary, bits 1 to 4, ss_cold |
|---|---|---|---|---|---|---|
| 2, 4, 8, 16, 32 (attempt 1, in the tree) | 1, 2, 4, 8, 16 | 3.88% | 3.66% | 3.79% | 3.59% | 1.02, 1.11, 1.20, 1.21 |
| 2, 4, 8, 14, 28 | 1, 2, 4, 8, 16 | 3.19% | 2.94% | | | 1.03, 1.11, 1.14, 1.15 |
| 2, 4, 8, 14, 28 | 1, 2, 4, 7, 14 | 2.66% | 2.35% | | | 1.00, 1.07, 0.97, 1.00 |
| 2, 4, 7, 14, 28 | 1, 2, 4, 7, 13 | 2.61% | 2.28% | | | 1.00, 1.02, 0.98, 0.94 |
| **2, 4, 7, 14, 28** | **1, 2, 4, 7, 14** | **2.61%** | **2.28%** | **2.57%** | **2.00%** | 1.00, 1.02, 0.97, 1.00 |

The first row's figures are from the whole `signoff run` of 10:30 UTC. Taking two units from X bit 3 moved its weight by only 4%, which showed that the X banks give about a third of a bit's effect and the Y banks two thirds (Y carries no fixed MIM, so its banks are a larger part of its node). Weighting Y as well brought bits 1 to 4 within 3% of binary.

With the last row, the largest step is the first one, from code 0 to 1, where the unit is largest against the total, and the carries no longer stand out (7 to 8: 1.73% at ss_cold). Codes 0 and 31 stay inside their rows: 718.0 MHz at ss_hot and 491.2 MHz at ff_cold.

## Result

Met. The last row is in the tree: xschem/lucai_bankx.sch, xschem/lucai_bank.sch and the unit tables of layout/lucai_layout.py. The planted fault that swaps the Y bank's bits 3 and 4 was redrawn for the new counts. It was caught in the fresh-clone CI run of commit 5f25d6d, and since commit 8668914 it runs only with `signoff run --release`, with a cheaper start-up fault in CI.
