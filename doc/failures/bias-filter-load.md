# lucai_bias: output mirror gates and a low hand-over hold PB back

With the matched beta multiplier, PB in the core fixture (supply ramp of 0.2 us, REF from 3 ns, EN held low) was still 14 mV from its final value at 1.3 us at tt and 64 mV at ss_hot, and at ss_cold the loop had not started by then. It came within 2 mV only at 1.42 to 2.16 us over the five corners. The figures come from a scratch deck of the fixture with the bias from its schematic and the extracted core, one run for each corner.

Two causes were found. The start-up let go of the loop too early and too weakly. M6, a copy of M1, pulls START down as soon as M1 carries the trickle of M7, so the loop was handed over at 0.4 to 1.1 uA and had to pull PCORE most of the way on its own. At ss, -40 C, M5 (nfet_01v8, W=0.42 L=1) passed less than the trickle, so START stayed high for 1 us. The slower part was the tail. The gates of M10 and M11 (L=8 W=16 each) load PCORE through R1, and with them the settling time constant of PB was about 0.25 us.

We made M5 an nfet_01v8_lvt of W=4 L=1 and cut M6 to half of M1 (W=1.575), so the loop is handed over at twice the trickle. We shortened M10 and M11 to L=6.12 W=12 in three 4 um fingers, which keeps their finger width and nearly their W/L. The extra 0.12 um brings the NB current back to that of the L=8 pair. PB is now within 2 mV of its final value by 0.75 to 1.03 us, and after 1.2 us it moves by less than 0.8 mV at every corner.

| Corner | PB error at 1.2 us before | after | Within 2 mV before | after |
|---|---|---|---|---|
| tt | 22.0 mV | 0.1 mV | 1.75 us | 0.80 us |
| ss_hot | 95.5 mV | 0.6 mV | 2.16 us | 1.03 us |
| ss_cold | 903 mV | 0.8 mV | 1.96 us | 0.97 us |
| ff_cold | 5.3 mV | 0.1 mV | 1.42 us | 0.75 us |
| ff_hot | 15.8 mV | 0.1 mV | 1.70 us | 0.95 us |

The offset of M10 and M11 adds little to PB. Over 40 mismatch samples at ss_hot the sigma of PB was 4.78 mV before and is 4.66 mV now (scratch deck, PB averaged from 2.5 to 3 us).

The bias bench (`signoff sim signoff/lucai.toml bias`, schematic bias) gives these figures.

| Figure | Before | After |
|---|---|---|
| Settling, worst of four cases and five corners | 1.66 us (ss_hot) | 0.96 us (ss_hot) |
| NB unit current at tt | 10.88 uA | 10.87 uA |
| PB unit current at tt | 10.31 uA | 10.30 uA |
| NB unit current, other corners | 5.10 to 22.98 uA | within 1.1% of before |
| Ripple on NB and PB, worst corner (ff_hot) | 0.17 mV | 0.25 mV |
| NB unit current held with REF stopped, tt | 0.73 uA | 1.67 uA |

The ripple grew because R1 now filters with about 70 ns instead of 120 ns. Once the loop runs, M6 at half of M1 still holds START well below NCORE. At ff_cold, the corner where it sits highest, START is at 0.12 to 0.24 V over 40 mismatch samples with NCORE at 0.65 V or more (scratch deck), so M5 stays off. With REF stopped the loop is held at about twice the trickle and stays as quiet as before (NB unit current 23.5 nA peak to peak at tt, against 25.3 nA). The planted fault on the gate of M7 still leaves the loop off with a settled supply (settling 6.0 us at tt and ss_hot).

Several other changes were tried in the same scratch deck and dropped.

- M5 alone (LVT, W=4) left ss_hot 71 mV off at 1.2 us.
- M5 and the half M6 without the shorter mirrors left the tail at 0.25 us, 22 mV off at ss_hot.
- With the shorter mirrors but M6 a full copy of M1, ss_hot and ss_cold were still 3.1 and 3.7 mV off at 1.2 us.
- C3 at 1.6 or 6.4 pF moved the final PB at ss_hot by -12 and +8 mV, because the charge sharing of the plates sets part of the mean current. The larger C3 also overshot by 17 mV.
- R1 at a half or a quarter of its value left ss_hot 14.5 and 11.2 mV off at 1.2 us, and it passes more ripple.
- M10 and M11 at L=4 W=8 settled fastest but rang by 13 mV at ff_hot. With M3 and M4 at L=4 as well, PCORE was no longer the dominant pole and PB rang by 35 mV with a period near 0.6 us for more than 1.5 us.
