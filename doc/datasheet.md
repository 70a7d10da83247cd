# LUCAI datasheet

LUCAI is a 600 MHz clock source for one accelerator tile on SKY130.
It is trimmed at power-up by a 5-bit code and needs no inductor.
Every figure here comes from the schematic in ngspice with the kit's models, from the benches named beside it in one whole `signoff run`; no block is drawn or extracted yet.

## Operation

The supply ramps up with REF running, and the bias settles within 0.3 us of the end of the ramp (bias bench, worst of four corners and two ramps).
EN then turns on the pair's tail and the M3 sources of both halves together, and the oscillation reaches 90% of its amplitude within 40 to 90 ns at tt (startup bench).
RST_N releases the divider, and a binary search over CODE0..CODE4, done by the trim logic, picks the code whose divided clock is nearest 75 MHz.
On transistors at tt the search ends on code 18 at 598.8 MHz, 0.21% from 600 MHz (trim bench).

## Figures at typical (tt, 1.8 V, 27 C)

| Figure | Value | Bench |
|---|---|---|
| Frequency at code 0, 16, 31 | 877, 618, 494 MHz | tune |
| Largest step between codes | 2.69% | tune |
| Supply power, running at code 16 | 2.18 mW (1.21 mA) | power |
| Supply current with EN low | 1.13 mA | power |
| Amplitude per side, code 0 and 31 | 126 and 74 mV | startup |
| Start-up to 90%, code 0 and 31 | 38 and 88 ns | startup |
| Buffer swing and duty cycle | 104%, 49.6 to 49.9% | buffer |
| Common-mode decay in 50 ns | 52.8 dB | stability |
| Resonator Q and L per node at code 16, with Rf and with Rf shorted | 2.32 and 138 nH, 1.06 and 91 nH | rfq |
| DC level of X with EN low | 0.68 V | rfq |
| Phase noise at 1 MHz (Leeson estimate from .noise) | -87 dBc/Hz | pn |

The idle current is high because the halves' sources, M4 and M5, stay on with EN low, so that X keeps its operating point, and the buffer's self-biased stages rest at their switching points.

## Corners

| Corner | Code 0 | Code 31 | State |
|---|---|---|---|
| tt (1.8 V, 27 C) | 877 MHz | 494 MHz | all rows run there are met |
| ff_cold (1.95 V, -40 C, low R and C) | 996 MHz | 570 MHz | code 31 misses 540 MHz |
| ss_hot (1.6 V, 105 C, high R and C) | none | none | does not oscillate |
| ss_cold (1.6 V, -40 C, high R and C) | none | none | does not oscillate |

At 1.6 V the stack of the pair's gate-source voltage, the tail, M2 and M4 does not fit, which doc/failures/core-slow-corners.md describes.

![Tuning at tt and ff_cold](plots/tuning.png)

The plot is drawn by scripts/plot_tuning.py from the tune bench's waveforms.
