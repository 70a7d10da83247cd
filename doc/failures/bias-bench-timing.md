# Benches enabling the core before the matched bias settles

The benches enabled the core at 1.3 us, which left the earlier bias about 0.25 us to settle after the 0.2 us supply ramp. With the matched bias ("lucai_bias: matched devices slow the start-up past 2 us"), a scratch deck of the core fixture with EN held low gave PB 64 mV from its final value at 1.3 us at ss_hot and 14 mV at tt, and at ss_cold the loop had not yet started at 1.3 us (918 mV off). PB came within 9 mV at 1.8 us and within 4 mV at 2.0 us at every corner (schematic bias, extracted core, 23:36 UTC).

The figures showed it. At ss_cold the tune bench read no swing at code 0, because the kick at EN came while the core was unbiased, and the margin bench at ss_hot read 506.9 MHz at code 0, where the tune bench read 559.7 MHz later in its run.

## Fix

Every bench that reads Y first moved EN to 1.8 us, with its windows, at a cost of 10 to 15% more CPU time in each. The bias was then made to settle faster ("lucai_bias: output mirror gates and a low hand-over hold PB back"), with PB within 2 mV by 1.03 us at every corner in the same scratch deck, and the benches went back to EN at 1.3 us.
