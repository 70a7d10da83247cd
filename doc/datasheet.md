# LUCAI datasheet

LUCAI is a 600 MHz clock source for one accelerator tile on SKY130.
It is trimmed at power-up by a 5-bit code and needs no inductor.
Every figure here comes from the whole `signoff run signoff/lucai.toml` of `.ci/run` in a fresh clone of commit a2f1b19 at 06:04 UTC, on the schematic netlists in ngspice with the kit's models, unless a line says otherwise; the core is drawn and extracted, but the rows of signoff/lucai.toml still run on its schematic (see Layout).

## Operation

The supply ramps up with REF running, and the bias settles within about 1 us of the later of the end of the ramp and the first REF edge (bias bench, worst of four cases and four corners).
With EN low the pair is off, its tail gate TG rests on NB, and the resonator holds its operating point.
When EN rises the pair starts from TG = NB (24 tail units), the oscillation grows within a few nanoseconds, overshoots, and the amplitude control brings the swing at Y to 40 to 60 mV a side within about 100 ns.
RST_N releases the divider, and a binary search over CODE0..CODE4 picks the code whose divided clock is nearest 75 MHz.

## Blocks

| Block | Contents |
|---|---|
| lucai_half | M1 (10/0.15 lvt) transconductor at 30 PB units, M2 follower (16/0.15 lvt, own p-well, body at X), Rf of 18 kohm from G to X, level shift into G from M6 (0.8 PB unit) and RLS (72 kohm to VDD), M5 sink of 18 NB units at X, M7 returning half the tail into Y, 36 fixed MIM units on X and 10 on Y |
| lucai_pair | cross-coupled 28/0.15 lvt pair on Y, enable switch above a 24-unit tail on TG, and a one-unit replica that sets PT |
| lucai_level | rectifying pair (two 4/0.5 lvt devices on YP and YN against one 9/0.5 device on their common mode) into a current-mode integrator on TG; with EN low TG rests on NB |
| lucai_bankx, lucai_bank | 5-bit banks of the 1.85 um MIM unit, two units a bit on X and one on Y, with nfet switches of 0.6 um a unit |
| lucai_bias | beta multiplier with a resistor of two 82-unit MIM plates switched at REF, level-sensitive start-up, NB diode of W/L 8 |
| lucai_buffer | AC-coupled self-biased lvt inverters on YP and YN, a weak latch and a driver into the divider and the clkbuf_4 |

## Figures

Worst over tt, ss_hot, ss_cold and ff_cold unless a corner is named; schematic, from that run.

| Figure | Value | Corner | Bench |
|---|---|---|---|
| Frequency at code 0, 16, 31 | 784, 552, 433 MHz | tt | tune |
| Frequency at code 0 | 709 MHz (lowest) | ss_hot | tune |
| Frequency at code 31 | 453 MHz (highest) | ff_cold | tune |
| Largest step between codes | 2.80% | ss_cold | tune |
| Swing at Y, a side | 37 to 60 mV | ff_cold to ss_hot | startup |
| Start-up to 90% of the swing | 5.0 ns | ss_cold, code 31 | startup |
| Transient against pair-on AC zero phase at Y | +1.50% / -1.48% | ss_hot code 0 / ff_cold code 31 | margin |
| Pair over loss at the start tail, no mismatch | 2.51 (code 0), 1.85 (code 31) | ss_hot | margin |
| Supply power, running at code 16 | 3.06 mW (1.70 mA) | tt | power |
| Supply current with EN low | 1.63 mA | tt | power |
| Trim on transistors | code 12, error 0.72% | tt | trim |
| Bias settling after supply and first REF edge | 1.04 us | ss_hot | bias |
| Buffer swing and duty cycle | 101.2%, 48.96 to 50.05% | ff_cold | buffer |
| Common-mode decay in 50 ns | 26.3 dB | ss_hot | stability |
| Amplitude loop settling after a 20% step | 14.1 ns | ff_cold | stability |
| Resonator Q at Y with Rf and with Rf shorted, code 16 | 1.30 and 0.44 | tt | rfq |
| Phase noise at 1 MHz (Leeson estimate from .noise) | -70.7 to -74.4 dBc/Hz | four corners | pn |

The idle current is high because the halves, the buffer's self-biased stages and the level shift stay on with EN low, so that the resonator keeps its operating point.
In mismatch the core is not yet robust: three of 40 samples at ss_hot stop oscillating after the start burst (doc/failures/core-detector-offset.md).

## Layout

The core (both halves, the pair and four banks) is drawn by layout/lucai_layout.py and passes DRC, LVS and extraction in `signoff run signoff/lucai_core.toml`, 30,455 um2 in all. Its extraction adds 113 to 122 fF to each resonator node, so at code 0 the extracted core runs at 464 to 518 MHz over the four corners (margin bench on the extracted core), against 700 to 800 MHz on the schematic. Every figure above is therefore a schematic figure, and the extracted rows stay open.

![Layout of the core](plots/lucai_core_layout.png)

![Tuning of the first cut at tt and ff_cold](plots/tuning.png)

The tuning plot is still the first cut's; scripts/plot_tuning.py redraws it from a whole sign-off run with `make plots`.
