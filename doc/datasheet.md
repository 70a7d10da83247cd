# LUCAI datasheet

LUCAI is a 600 MHz clock source for one accelerator tile on SKY130.
It is trimmed at power-up by a 5-bit code and needs no inductor.
Every figure here comes from one whole `signoff run signoff/lucai.toml` on the schematic netlists in ngspice with the kit's models, unless a line says otherwise; the core is drawn and extracted, but the rows of signoff/lucai.toml still run on its schematic (see Layout).

## Operation

The supply ramps up with REF running, and the bias settles within about 1 us of the later of the end of the ramp and the first REF edge (bias bench, worst of four cases and four corners).
With EN low the pair is off, its tail gate TG rests on NB, and the resonator holds its operating point.
When EN rises the pair starts from TG = NB (24 tail units), the oscillation grows within a few nanoseconds, overshoots, and the amplitude control brings the swing at Y to 40 to 60 mV a side within about 100 ns.
RST_N releases the divider, and a binary search over CODE0..CODE4 picks the code whose divided clock is nearest 75 MHz.

## Design in brief

| Block | Contents |
|---|---|
| lucai_half | M1 (10/0.15 lvt) transconductor at 30 PB units, M2 follower (16/0.15 lvt, own p-well, body at X), Rf of 18 kohm from G to X, level shift into G from M6 (0.8 PB unit) and RLS (72 kohm to VDD), M5 sink of 18 NB units at X, M7 returning half the tail into Y, 36 fixed MIM units on X and 10 on Y |
| lucai_pair | cross-coupled 28/0.15 lvt pair on Y, enable switch above a 24-unit tail on TG, and a one-unit replica that sets PT |
| lucai_level | rectifying pair (two 4/0.5 lvt devices on YP and YN against one 9/0.5 device on their common mode) into a current-mode integrator on TG; with EN low TG rests on NB |
| lucai_bankx, lucai_bank | 5-bit banks of the 1.85 um MIM unit, two units a bit on X and one on Y, with nfet switches of 0.6 um a unit |
| lucai_bias | beta multiplier with a resistor of two 82-unit MIM plates switched at REF, level-sensitive start-up, NB diode of W/L 8 |
| lucai_buffer | AC-coupled self-biased lvt inverters on YP and YN, a weak latch and a driver into the divider and the clkbuf_4 |

## Figures

FIGURES_TABLE

## Layout

LAYOUT_TEXT

![Layout of the core](plots/lucai_core_layout.png)
