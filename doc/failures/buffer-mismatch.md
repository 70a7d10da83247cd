# Buffer: trip offset between stages moves the duty cycle under mismatch

With the latch on the second-stage outputs and the second stage DC-coupled to the first, four mismatch samples at ss_cold through signoff sim (sine stand-in for the resonator, 50 mV per side) gave a duty cycle from 45.3% to 53.2% at 900 MHz, against 48.6% without mismatch. The first stage output sits at the first inverter's own trip point and swings only about 0.25 V there, so a few millivolts of trip offset in the second inverter shift its switching instants by several percent of the period.

The fix was to AC-couple the second stage through its own cap_mim_m3_1 and bias it with its own res_high_po from output to input, on both chains. With the latch still on the second stage, the same four samples then gave 51.2% to 52.9% at 900 MHz and 50.6% to 51.7% at 475 MHz. In the final buffer, with the latch on the third stage (see the note on the relaxation oscillation), they gave 48.4% to 50.3% at 900 MHz and 49.3% to 50.7% at 475 MHz.
