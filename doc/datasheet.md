# LUCAI datasheet

LUCAI is a 600 MHz clock source for one accelerator tile on SKY130.
It is trimmed at power-up by a 5-bit code and needs no inductor.
Every figure here comes from the `signoff run signoff/lucai.toml` of `.ci/run` in a fresh clone of commit 8668914 at 17:52 UTC on 2026-12-24, in ngspice with the kit's models, unless a line says otherwise. The core is simulated from its extraction (see Layout); the bias, amplitude control, buffer and divider are not drawn yet and run from their schematics.

## Operation

The supply ramps up with REF running, and the bias settles within about 1 us of the later of the end of the ramp and the first REF edge (bias bench, worst of four cases and four corners).
With EN low the pair is off, its tail gate TG rests on NB, and the resonator holds its operating point.
When EN rises the pair starts from TG = NB (24 tail units), the oscillation grows within a few nanoseconds, overshoots, and the amplitude control brings the swing at Y to 41 to 69 mV a side within about 100 ns.
RST_N releases the divider, and a binary search over CODE0..CODE4 picks the code whose divided clock is nearest 75 MHz.

## Blocks

| Block | Contents |
|---|---|
| lucai_half | M1 (10/0.15 lvt) transconductor at 30 PB units, M2 follower (24/0.15 lvt, own p-well, body at X), Rf of 18 kohm from G to X, level shift into G from M6 (0.8 PB unit) and RLS (72 kohm to VDD), less M8 (3/1 nfet on PB), which conducts only at the high supply, M5 sink of 13 NB units at X, M7 returning half the tail into Y, 20 fixed MIM units on X and none on Y, where wiring and devices carry the capacitance |
| lucai_pair | cross-coupled 21/0.15 lvt pair on Y, enable switch above a 24-unit tail on TG, and a one-unit replica that sets PT |
| lucai_level | rectifying pair (two lvt devices of four 4/1 units on YP and YN against one of eleven units on their common mode) into a current-mode integrator on TG, its six mirror devices at 12/2, with a 7.4 kohm and 0.8 pF loop filter; with EN low the detector is off and TG rests on NB |
| lucai_bankx, lucai_bank | 5-bit banks of the 1.85 um MIM unit, 2, 4, 7, 14 and 28 units on X and 1, 2, 4, 7 and 14 on Y, with nfet switches of 0.6 um a unit |
| lucai_bias | beta multiplier with a resistor of two 82-unit MIM plates switched at REF, level-sensitive start-up, NB diode of W/L 8 |
| lucai_buffer | AC-coupled self-biased lvt inverters on YP and YN, a weak latch and a driver into the divider and the clkbuf_4 |

## Figures

Worst over tt, ss_hot, ss_cold and ff_cold unless a corner is named; extracted core, from that run.

| Figure | Value | Corner | Bench |
|---|---|---|---|
| Frequency at code 0, 16, 31 | 766, 579, 478 MHz | tt | tune |
| Frequency at code 0 | 718 MHz (lowest) | ss_hot | tune |
| Frequency at code 31 | 491 MHz (highest) | ff_cold | tune |
| Largest step between codes | 2.61%, code 0 to 1 | ss_cold | tune |
| Swing at Y, a side | 41 to 69 mV | ff_cold to ss_hot | startup |
| Start-up to 90% of the swing | 4.2 ns | ff_cold, code 31 | startup |
| Transient against pair-on AC zero phase at Y | +1.84% / -1.22% | ss_hot code 0 / ff_cold code 31 | margin |
| Pair over loss at the start tail, 40 mismatch samples | 2.18 (code 0), 1.72 (code 31) | ss_hot | margin |
| Supply power, running at code 16 | 3.07 mW | tt | power |
| Trim on transistors | code 14, error 0.53% | tt | trim |
| Bias settling after supply and first REF edge | 1.04 us | ss_hot | bias |
| Buffer swing and duty cycle | 101.9%, 49.00% | ff_cold, ss_cold | buffer |
| Common-mode decay in 50 ns | 37.4 dB | ss_hot | stability |
| Amplitude loop settling after a 20% step | 13.7 ns | ff_cold | stability |
| Q gain of Rf at code 16 | 2.69 | ff_cold | rfq |
| Q at Y with Rf, code 16, pair off, core alone | 1.39 | ss_hot | rfq_core (signoff/lucai_core.toml, same CI run) |
| Phase noise at 1 MHz (Leeson estimate from .noise) | -73.1 to -76.9 dBc/Hz | four corners | pn |

The idle current is high because the halves, the buffer's self-biased stages and the level shift stay on with EN low, so that the resonator keeps its operating point.
In mismatch the margin at code 31 is thin: every one of this tree's 40 samples at ss_hot meets the rows, and so does a second draw of 40 (seed 2, worst code-31 ratio 1.57, outside CI), but the same seeds on the earlier tree, whose devices came in another order, left one sample dead after the start burst and one ratio at 1.41, because the offset between YP and YN holds the code 31 ratio down (failure note "Start-up burst and the offset between YP and YN").
The bank units are weighted, not binary, because an off bit's floating switch node keeps a fixed load that takes a larger share of a small bit's weight; with binary units the drawn core stepped 3.88% at the carries.

## Layout

The core (both halves, the pair and four banks) is drawn by layout/lucai_layout.py and passes DRC, LVS and extraction in `signoff run signoff/lucai_core.toml`, 28,368 um2 in all. The extraction puts 52.2 fF of wiring on each X node, 40.1 and 40.8 fF on YP and YN and 5.0 fF on each G node, and every figure above runs on it with each transistor's fingers merged into one device (layout/merge_fingers.py).

![Layout of the core](plots/lucai_core_layout.png)

![Frequency against code at four corners, extracted core](plots/tuning.png)

scripts/plot_tuning.py drew the tuning plot from the tune runs of a whole run in the working tree at 15:41 UTC, whose fixtures still held the divider (the tune figures that both runs printed differ by 0.01% or less), and layout/snapshot.py the layout, both with `make plots`.
