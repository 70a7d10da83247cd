# Buffer: latch and second-stage self-bias oscillate with no input

With the second stage AC-coupled and self-biased and the weak latch on its outputs, the scratch testbench with no input at tt showed CK toggling near 100 MHz. Above the corner of the coupling capacitor and the feedback resistor, the second stage no longer sees its own output at its gate, so the latch is bistable and flips, and the feedback resistor then recharges the gate until the stage flips back. The buffer would clock the divider while EN is low.

The fix was to move the latch one stage later, onto the third-stage outputs, which are DC-coupled and have no resistor around them. With no input, CK then rests at 0 V. The third-stage pfets were widened from 2 um to 3 um to centre the duty cycle, which gave 49.4% to 50.4% at tt, ss, -40 C and ff, -40 C from 475 to 900 MHz in the scratch testbench, and 48.9% to 49.7% at tt, ss_cold and ff_cold through signoff sim.
