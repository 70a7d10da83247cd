# Binary bank units stepped 3.9% at the carries once drawn

**Seen:** on the extracted core, the tune bench's largest step was 3.88% at ss_cold (limit 3%), at the carries from code 7 to 8 and from 15 to 16; the schematic gave 2.80%.

**Cause:** when a bit is off, its switch node floats and the bit's MIM units reach VSS through the node's own load: junction, and wiring that does not shrink with the bit (6.1 fF to VSS on X bit 0, 12 fF on X bit 3). That load takes a larger share of a small bit's weight, so the lower bits added up to less than the next one. After the coupling between the switch nodes was cut (failure note "Coupling between the bank's switch nodes"), this was what remained.

**Fix:** units per bit weighted to the measured curve: X 2, 4, 7, 14, 28 and Y 1, 2, 4, 7, 14. The largest step is now 2.61% at ss_cold and comes from code 0 to 1 ("Tune step on the extracted core, attempt 2").
