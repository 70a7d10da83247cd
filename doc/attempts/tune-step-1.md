# Tune step on the extracted core, attempt 1: bias shield and switch-node coupling

Row: tune_step, the largest frequency step between adjacent codes, at most 3%, extracted core, four corners.

On the schematic the row is met with 2.80% at ss_cold. The first extraction that served the tune bench gave irregular steps, up to 3.44% at tt, for two reasons found in this attempt.

## Changes

- The B0 line of the core's column ran beside NB, and each code edge moved the bias for 30 to 40 ns (doc/failures/layout-bit-line-bias.md). VDD now runs between them.
- The switch nodes of different bits coupled by up to 25 fF, so a bit's weight changed with the state of the others (doc/failures/layout-switch-coupling.md). The banks were re-planned: the largest bits take whole outer columns, tracks are spread with VSS shields between them, VSS lines lie between the bit buses, and each switch sits where its stub crosses no lower bus. X bit 0 fell from 10.1 to 3.1 fF of coupling to other switch nodes.

## Runs

Tune bench at tt on scratch drawings with CX 24 and CY 2 units (`signoff sim` of a scratch configuration that points lucai_core at the drawing's merged extraction, 09:25 to 09:40 UTC), then the whole `signoff run signoff/lucai.toml` of the tree at 10:03 UTC with the re-planned banks.

| Drawing | Largest step, tt | Largest step, worst corner | Where the largest steps are |
|---|---|---|---|
| first extraction with CX 24, CY 2 | 3.44% | | everywhere, bit 0 alone from 1.4 to 3.1% |
| VDD between NB and B0 | 3.29% | 3.44% (ss_cold) | everywhere, still alternating with bit 1 |
| re-planned banks (whole run, 10:03 UTC) | 3.44% | 3.65% (ss_cold) | the major carries, 7 to 8 (3.44% at tt) and 15 to 16 (2.82%) |

With the coupling cut, the small bits add up evenly, but each carry now shows that the lower bits weigh less than binary. A floating switch node still carries 9.6 fF of wiring and junction to VSS on X bit 0 against 16 fF of MIM, and much less in proportion on the large bits, so the lower bits lose a larger share of their weight when they switch off.

## Next

Either cut the fixed part of each switch node's load (shorter buses and tracks for the small bits), or weight the bits to match, for example X bits of 2, 4, 7, 13 and 26 units. A first try of the second at 10:20 UTC found that the layout script draws the bank with DRC and LVS errors at those counts, so it was not run.
