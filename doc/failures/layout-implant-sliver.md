# Implant sliver between an nfet and a pfet block

KLayout's deck flagged nsdm.2 (nsdm narrower than 0.38 um) in the half, between the last nfet block (M5) and the first pfet block (M3), while Magic's own rules passed.

The nfet's ptap and diffusion and the pfet's ntap were 0.4 um apart, which met the diffusion and well rules. The nsdm that the GDS output grows around the nfet diffusion and around the ntap left a notch between them that was narrower than the implant's minimum width.

The row builder now leaves 0.8 um more wherever the device kind changes from n to p or back, and both decks are clean.

The same sliver came back once the devices were aligned at their tops, because two neighbouring blocks of one kind then had their taps at different heights. Such neighbours now get 0.6 um more, and a pfet block's nwell reaches back over the gap to the pfet before it, since two nwells 0.6 um apart break nwell.2a.
