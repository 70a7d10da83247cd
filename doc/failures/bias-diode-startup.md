# lucai_bias: diode start-up too weak

The first start-up was a diode-connected nfet_01v8 from the PMOS diode gate to the NMOS diode gate, with the core mirrors in pfet_01v8. In a scratch deck at tt with the 1 us supply ramp, the loop stayed near zero current until 3.2 us, about 2 us after the ramp ended.

The start current has to pass the PMOS diode and the start device in series. A pfet_01v8 of W=2 L=1 needs a Vsg of 1.24 V at 5 uA (tt) and 1.34 V at ss, -40 C, so at 1.8 V only a subthreshold trickle flowed, and at 1.6 V nothing would.

We moved the core mirrors to pfet_01v8_lvt (Vsg 0.74 V at tt, 0.91 V at ss cold) and replaced the diode with a latch that pulls PCORE straight to VSS until M6 sees current on NCORE.
