# Buffer: regular-Vt self-biased inverter starves at ss, -40 C

A self-biased inverter in nfet_01v8 (W = 1 um) and pfet_01v8 (W = 2 um), both at L = 0.15 um, was swept in DC in a scratch deck. It sits at its trip point with 25 uA at tt, 1.8 V, 27 C, but with only 0.8 uA at ss, 1.6 V, -40 C. Both devices are then deep in weak inversion, and the stage has far too little gain-bandwidth to pass 50 mV at 475 to 900 MHz. A regular-Vt pfet with an lvt nfet moves the trip point down to 0.62 V and leaves 0.12 uA.

The fix was to draw every buffer inverter in nfet_01v8_lvt (L = 0.15 um) and pfet_01v8_lvt (L = 0.35 um, its shortest). The same 1 um / 2 um inverter then carries 60 uA at tt, 15 uA at ss, -40 C and 105 uA at ff, -40 C, with its trip point within 0.1 V of mid-rail at every corner. The gain inverters after the first stage are lvt too, so that their trip points track the first stage along the DC-coupled chain.
