# Buffer: self-bias resistor loads the resonator's Y node

When the buffer was moved from X to Y, its input admittance was taken in a scratch AC deck with both Y pins at 1.25 V, driven in antiphase, and with the divider and the clkbuf_4 on CK. With the first cut's 80 kohm res_high_po from each first-stage output back to its gate, each pin presented about 10.5 fF in parallel with 22 kohm at 480 MHz and 18 kohm at 900 MHz at tt. The first stage's gain divides the feedback resistor by about five at the gate, and the coupling capacitor is large enough that Y sees that resistance almost directly. The pair has to make up this loss beside the resonator's own G_res, so the amplitude loop needs more tail.

The fix was to double R1 and R2 to 160 kohm (L = 160 um at W = 0.35 um). The gate then looks mostly capacitive, and each pin presents 11.0 fF in parallel with 42 kohm at 480 MHz and 34 kohm at 900 MHz at tt, and at least 31 kohm at every corner. Swing and duty cycle at CK moved by less than 0.2 point at every corner in the scratch testbench with 30 and 60 mV a side.
