# Code-31 margin, attempt 1: the pair's width

Target: a nominal code-31 margin (pair negative conductance over resonator loss at the start tail) of at least 1.8 at ss_hot without mismatch, so that the 40 samples keep margin_gm_code31 above 1.5 with room. It was 1.58 with the 28 um pair.

## Change and runs

The pair's width and length were swept in scratch copies of the margin deck at ss_hot without mismatch, on the extracted core with only MA and MB resized in the netlist (failure note "Wider pair lowers the margin").

| MA, MB | Margin, code 0 | Margin, code 31 |
|---|---|---|
| 14 um, L 0.15 um | 2.00 | 1.58 |
| 21 um, L 0.15 um | 1.97 | 1.60 |
| 28 um, L 0.15 um | 1.90 | 1.58 |
| 42 um, L 0.15 um | 1.71 | 1.50 |

## Result

At the start tail the pair runs in weak inversion, so a wider pair adds little gm and more capacitance on Y, which lowers code 31 and raises the loss there. The margin is flat within about 1% from 14 to 28 um. The pair is 21 um, the peak of the sweep, and the target was not met.
