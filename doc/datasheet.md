# LUCAI datasheet

LUCAI is a 600 MHz clock source for one accelerator tile on SKY130.
It is trimmed at power-up by a 5-bit code and needs no inductor.
Every figure here comes from the `signoff run signoff/lucai.toml` of `.ci/run` in a fresh clone of commit 1ac8904 at 11:00 UTC (the margin samples' figures from a whole run of the same circuit at 10:30 UTC, with an identical table), in ngspice with the kit's models, unless a line says otherwise. The core is simulated from its extraction (see Layout); the bias, amplitude control, buffer and divider are not drawn yet and run from their schematics.

## Operation

The supply ramps up with REF running, and the bias settles within about 1 us of the later of the end of the ramp and the first REF edge (bias bench, worst of four cases and four corners).
With EN low the pair is off, its tail gate TG rests on NB, and the resonator holds its operating point.
When EN rises the pair starts from TG = NB (24 tail units), the oscillation grows within a few nanoseconds, overshoots, and the amplitude control brings the swing at Y to 41 to 69 mV a side within about 100 ns.
RST_N releases the divider, and a binary search over CODE0..CODE4 picks the code whose divided clock is nearest 75 MHz.

## Blocks

| Block | Contents |
|---|---|
| lucai_half | M1 (10/0.15 lvt) transconductor at 30 PB units, M2 follower (16/0.15 lvt, own p-well, body at X), Rf of 18 kohm from G to X, level shift into G from M6 (0.8 PB unit) and RLS (72 kohm to VDD), M5 sink of 18 NB units at X, M7 returning half the tail into Y, 20 fixed MIM units on X and none on Y, where wiring and devices carry the capacitance |
| lucai_pair | cross-coupled 28/0.15 lvt pair on Y, enable switch above a 24-unit tail on TG, and a one-unit replica that sets PT |
| lucai_level | rectifying pair (two 4/0.5 lvt devices on YP and YN against one 9/0.5 device on their common mode) into a current-mode integrator on TG with a 7.4 kohm and 0.8 pF loop filter; with EN low the detector is off and TG rests on NB |
| lucai_bankx, lucai_bank | 5-bit banks of the 1.85 um MIM unit, two units a bit on X and one on Y, with nfet switches of 0.6 um a unit |
| lucai_bias | beta multiplier with a resistor of two 82-unit MIM plates switched at REF, level-sensitive start-up, NB diode of W/L 8 |
| lucai_buffer | AC-coupled self-biased lvt inverters on YP and YN, a weak latch and a driver into the divider and the clkbuf_4 |

## Figures

Worst over tt, ss_hot, ss_cold and ff_cold unless a corner is named; extracted core, from that run.

| Figure | Value | Corner | Bench |
|---|---|---|---|
| Frequency at code 0, 16, 31 | 768, 560, 456 MHz | tt | tune |
| Frequency at code 0 | 722 MHz (lowest) | ss_hot | tune |
| Frequency at code 31 | 469 MHz (highest) | ff_cold | tune |
| Largest step between codes | 3.88%, over the 3% limit | ss_cold | tune |
| Swing at Y, a side | 41 to 69 mV | ff_cold to ss_hot | startup |
| Start-up to 90% of the swing | 4.4 ns | ff_cold, code 31 | startup |
| Transient against pair-on AC zero phase at Y | +1.95% / -1.31% | ss_hot code 0 / ff_cold code 31 | margin |
| Pair over loss at the start tail, 40 mismatch samples | 1.81 (code 0), 1.41 (code 31), one sample dead | ss_hot | margin |
| Supply power, running at code 16 | 3.06 mW | tt | power |
| Trim on transistors | error 0.04% | tt | trim |
| Bias settling after supply and first REF edge | 1.04 us | ss_hot | bias |
| Buffer swing and duty cycle | 101.3%, 49.04% | ff_cold, ss_cold | buffer |
| Common-mode decay in 50 ns | 32.7 dB | ss_hot | stability |
| Amplitude loop settling after a 20% step | 14.4 ns | ff_cold | stability |
| Q gain of Rf at code 16 | 2.64 | ff_cold | rfq |
| Phase noise at 1 MHz (Leeson estimate from .noise) | -73.1 to -77.1 dBc/Hz | four corners | pn |

The idle current is high because the halves, the buffer's self-biased stages and the level shift stay on with EN low, so that the resonator keeps its operating point.
In mismatch the core is not yet robust: sample 6 of 40 at ss_hot stops oscillating after the start burst, and the offset between YP and YN holds the code 31 ratio under 1.5 in some samples (doc/failures/core-detector-offset.md).
The carries from code 7 to 8 and 15 to 16 are the largest steps, because the small bits' floating switch nodes carry a larger share of fixed wiring (doc/attempts/tune-step-1.md).

## Layout

The core (both halves, the pair and four banks) is drawn by layout/lucai_layout.py and passes DRC, LVS and extraction in `signoff run signoff/lucai_core.toml`, 29,490 um2 in all. The extraction puts 53.6 fF of wiring on each X node, 38.5 and 39.2 fF on YP and YN and 5.0 fF on each G node, and every figure above runs on it with each transistor's fingers merged into one device (layout/merge_fingers.py).

![Layout of the core](plots/lucai_core_layout.png)

![Tuning of the first cut at tt and ff_cold](plots/tuning.png)

The tuning plot is still the first cut's; scripts/plot_tuning.py redraws it from a whole sign-off run with `make plots`.
