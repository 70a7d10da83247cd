# Devices in broken model bins

Exploratory decks of the revised core stopped at ff_cold and ss_cold with "Fatal: Pclm ... is not positive" during the kit's BSIM4 parameter check. The culprits were an nfet_01v8_lvt of L = 0.15 um and 4 um total width (M2 of the first cut, W = 4 um in two fingers) and the bank switches of 0.6 um fingers (W = 4.8 um, nf = 8).

A sweep of single devices at tt, ss_hot, ss_cold and ff_cold showed that the bin is picked by total width, and that several L = 0.15 um bins carry negative output-resistance parameters at some corners. nfet_01v8_lvt fails for total widths of about 3.4 to 5.2 um, and nfet_01v8 for multi-finger devices with fingers under 1 um. Inside a signoff run such a device does not always stop the run, so a core can simply fail to oscillate at one corner.

Every device now avoids those sizes. M2 is 16 um in four fingers, the bank switches keep fingers of at least 1.2 um (or a single finger), and the level control's devices are single fingers.
