# Buffer: duty cycle drifts with corner in a single-ended chain

The first buffer was one self-biased lvt inverter on XP followed by three DC-coupled inverters, with a copy of the first two stages on XN as a dummy load. In the scratch testbench with a 50 mV sine on each side, the duty cycle at the divider clock pin at 900 MHz was 47.7% at ss, 1.6 V, -40 C and 52.0% at tt. Widening the second to fourth stages by two moved the ss, -40 C figure to 44.0%, outside the 45 to 55% limit. The cause is the unequal pull-up and pull-down slew of the stage in which the signal grows from about 0.4 V to rail-to-rail, and that ratio changes with corner, so no single sizing centres it.

The fix was to build the XN side as a full complementary chain and to tie the two chains with a weak cross-coupled inverter pair (0.42 um / 0.84 um). Both chains then switch where XP and XN cross, and each edge pairs a slow transition on one side with a fast one on the other. With the pair on the second-stage outputs, the same testbench gave 49.1% at ss, -40 C and 50.8% at tt at 900 MHz.
