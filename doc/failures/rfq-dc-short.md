# Rf shorted for DC in the Q comparison

The rfq bench compared the resonator's Q at Y with Rf against Q with Rf shorted, at the same held bias. The short was a DC one, so G sat on X and M1 left its operating point. At ss_hot the case without Rf read L = 8.6 uH and Q = 0.013, and at ss_cold Q = 0.069, which made rf_q_gain 96 and 25. The comparison was against a broken circuit.

The bench now bypasses Rf for AC alone. A 1 uF capacitor from G to X is switched in through its resistor (1e12 ohm for the first AC run, 1 mohm for the second), so both runs share the operating point that Rf sets. The post fits each sweep to a series Ls-Rs branch in parallel with Cp and Gp and prints L and the series loss with and without Rf beside the two Q figures.

At tt on the extracted core (`signoff sim signoff/lucai.toml rfq --corner tt`) the two cases read 597 MHz, Q 1.70, 156 nH and 285 ohm with Rf, and 830 MHz, Q 0.53, 79 nH and 328 ohm without, a Q gain of 3.2.
