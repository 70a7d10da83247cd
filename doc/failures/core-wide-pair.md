# Wider pair lowers the margin

The code-31 margin at ss_hot had to rise from about 1.58 (nominal) towards 1.8 without a larger start tail. A wider pair was the first try. With MA and MB at 42 um (6 um fingers) the code-31 margin fell to 1.50 and the code-0 margin from 1.90 to 1.71.

At the start tail the pair carries only about 62 uA a side at ss_hot, so it already runs in weak inversion (gm/Id near 17.5 /V at 28 um). Half as wide again raised gm by 3%. Its capacitance on Y lowered code 31 from 448 to 427 MHz, and the resonator's loss at Y rose by 9% (0.644 to 0.703 mS), because the conductance of the Ls-Rs branch grows as the frequency falls. Longer channels and regular-Vt devices lose more gm/Id than they save in output conductance.

The runs were scratch copies of the margin deck at ss_hot without mismatch, on the extracted core of the 28 um pair with only the two pair devices resized in the netlist, run with signoff's ngspice settings.
| MA, MB | gm (mS) | Margin, code 0 | Margin, code 31 | f code 31 (MHz) |
|---|---|---|---|---|
| 14 um, L 0.15 um | 0.989 | 2.00 | 1.58 | 470.2 |
| 21 um, L 0.15 um | 1.050 | 1.97 | 1.60 | 458.9 |
| 24 um, L 0.15 um (8 fingers) | 1.065 | 1.94 | 1.59 | 454.3 |
| 28 um, L 0.15 um (as drawn before) | 1.087 | 1.90 | 1.58 | 448.1 |
| 42 um, L 0.15 um | 1.122 | 1.71 | 1.50 | 427.2 |
| 21 um, L 0.18 um | 1.039 | 1.95 | 1.59 | 456.1 |
| 14 um, L 0.25 um | 0.895 | 1.79 | 1.44 | 462.6 |
| 21 um, nfet_01v8 | 0.944 | 1.77 | 1.44 | 457.4 |

The margin is flat within about 1% from 14 to 28 um, so the pair's geometry cannot carry the code-31 margin to 1.8 at this tail current. The pair is now 21 um in seven 3 um fingers, which is the peak of the sweep and leaves less capacitance on Y. Drawn and extracted, it gives margins of 1.98 and 1.60 at codes 0 and 31 (`signoff sim signoff/lucai.toml margin --corner ss_hot --samples 0`, extracted core).
