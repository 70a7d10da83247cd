# Corner crossings

Besides typical, the locked corners pair slow transistors at 1.6 V with low R and C at both temperatures, fast transistors at 1.95 V with low R and C at -40 C, and fast transistors at 1.95 V with high R and C at 105 C.
The specification's ranges allow the other pairings too, so the tune and startup benches were also run at the other eleven of the sixteen pairings of ss and ff, 1.6 and 1.95 V, -40 and 105 C and low and high R and C, and at tt with low and with high R and C.
The stability, buffer and bias benches, the shortest benches of the other blocks, ran at the same crossings.
Every figure below comes from the drawn core's extraction with merged fingers (`make extracted`) and the bias, amplitude control, buffer and divider on their schematics, as in every bench of signoff/lucai.toml, with no mismatch samples.
The circuit is the one committed with this page. The five locked corners come from the whole sign-off of 03:33 to 03:48 UTC on 2026-12-25 in the working tree, and the crossings from runs of the same tree made right after it.

## Method

The crossings are [[corner]] entries in a configuration, tests/cases/crossings.toml, that holds `include = "signoff/lucai.toml"` and the fourteen corners, written exactly as the locked corners are. Included files add up, so the locked corners and rows stay as they are. The corner names give process, supply, temperature and R and C, so ss_16_hot_high is slow transistors, 1.6 V, 105 C and high R and C, and tt_low is typical at 1.8 V and 27 C with low R and C.
The runs were

    signoff sim tests/cases/crossings.toml tune startup --corner CROSSINGS -j 8 --out OUT
    signoff sim tests/cases/crossings.toml stability buffer bias --corner CROSSINGS -j 8 --out OUT

with CROSSINGS the fourteen names, from 03:48 to 03:55 and from 03:56 to 04:08 UTC. The tune and startup table was made by `scripts/crossings_table.py`, which reads each run folder's post and run logs, and the stability, buffer and bias tables were taken from the post logs of the same runs by a one-off script that is not kept.

## Tuning and start-up

t90 is the time from EN to the first peak above 90% of the settled swing. The room of M4, M5 and the tail is V_DS - V_dsat over the settled swing, the lesser of codes 0 and 31.

| Corner | f code 0 (MHz) | f code 16 (MHz) | f code 31 (MHz) | largest step (%) | t90 code 0 (ns) | t90 code 31 (ns) | swing code 0 (mV) | swing code 31 (mV) | M4 room (mV) | M5 room (mV) | tail room (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 798.7 | 593.6 | 487.4 | 2.49 | 2.9 | 7.9 | 63.5 | 63.3 | 454 | 202 | 265 |
| ss_hot | 732.4 | 563.2 | 471.1 | 2.10 | 1.2 | 4.3 | 74.3 | 74.3 | 77 | 284 | 356 |
| ss_cold | 710.0 | 538.2 | 445.8 | 2.20 | 1.9 | 11.3 | 51.4 | 51.3 | 165 | 397 | 408 |
| ff_cold | 785.3 | 592.7 | 490.6 | 2.25 | 36.6 | 26.7 | 49.6 | 49.5 | 790 | 265 | 236 |
| ff_hot | 783.6 | 569.7 | 463.8 | 2.81 | 2.3 | 6.1 | 81.2 | 81.0 | 539 | 57 | 176 |
| tt_low | 766.5 | 584.0 | 485.8 | 2.18 | 4.4 | 11.0 | 60.5 | 60.4 | 494 | 252 | 283 |
| tt_high | 804.3 | 580.8 | 470.5 | 2.85 | 2.1 | 5.9 | 66.9 | 67.1 | 423 | 132 | 228 |
| ss_16_cold_high | 774.3 | 556.2 | 448.4 | 2.86 | 0.9 | 7.5 | 55.9 | 55.8 | 92 | 334 | 390 |
| ss_16_hot_high | 737.9 | 537.5 | 436.8 | 2.74 | 1.0 | 3.2 | 84.2 | 83.9 | -36 | 132 | 273 |
| ss_195_cold_low | 743.6 | 562.2 | 465.7 | 2.23 | 6.6 | 14.5 | 53.1 | 53.0 | 583 | 338 | 345 |
| ss_195_cold_high | 808.9 | 579.2 | 466.6 | 2.90 | 2.7 | 9.0 | 58.0 | 57.9 | 528 | 251 | 311 |
| ss_195_hot_low | 771.4 | 593.4 | 496.8 | 2.14 | 1.0 | 2.9 | 75.4 | 75.4 | 223 | 470 | 540 |
| ss_195_hot_high | 767.4 | 556.5 | 451.6 | 2.80 | 1.0 | 3.3 | 86.2 | 86.1 | 333 | 99 | 272 |
| ff_16_cold_low | 749.9 | 566.0 | 468.3 | 2.27 | 32.0 | 25.1 | 48.4 | 48.4 | 426 | 265 | 257 |
| ff_16_cold_high | 808.6 | 579.5 | 467.4 | 2.94 | 5.8 | 13.4 | 52.8 | 52.6 | 366 | 195 | 232 |
| ff_16_hot_low | 761.7 | 585.1 | 489.2 | 2.13 | 4.6 | 12.1 | 70.9 | 70.7 | 351 | 152 | 204 |
| ff_16_hot_high | 742.6 | 542.5 | 442.4 | 2.76 | 1.9 | 6.7 | 79.3 | 79.3 | 264 | -3 | 117 |
| ff_195_cold_high | 829.7 | 593.9 | 479.2 | 2.94 | 16.7 | 16.0 | 54.3 | 54.2 | 791 | 137 | 154 |
| ff_195_hot_low | 801.6 | 618.0 | 517.8 | 2.11 | 1.7 | 4.8 | 71.5 | 71.3 | 296 | 523 | 564 |

Every tune and startup row of the specification is met at every crossing. Code 0 is lowest at ss_cold (710.0 MHz, 7.6% above 660 MHz) and code 31 highest at ff_195_hot_low (517.8 MHz, 4.1% below 540 MHz), where fast transistors at 1.95 V and 105 C meet low R and C. The largest step is 2.94% at ff_16_cold_high and ff_195_cold_high.

Two crossings miss the 50 mV of headroom that the design aims at, and both are listed in signoff/pending:

- At ss_16_hot_high M4 is 36 mV into triode. High R and C at 105 C give the largest swing of any corner (84 mV a side), and slow pfets at 1.6 V leave the least room above Y.
- At ff_16_hot_high M5 is 3 mV into triode, with 79 mV a side.

The core still oscillates at both with every tune and startup row met. At ff_cold and ff_16_cold_low the start takes 32 to 37 ns, because the pair has almost no margin at the start tail there and the control raises TG first.

## Stability, buffer and bias

The locked corners' rows of these tables come from the same whole sign-off, and the crossings from the second command, 03:56 to 04:08 UTC. Rows: cm_stability at least 20 dB, level_stability at most 150 ns, buffer_swing at least 90%, buffer_duty 45 to 55%, bias_startup at most 2 us.

| Corner | CM decay code 0 | CM decay code 31 | Level settle code 0 | Level settle code 31 |
|---|---|---|---|---|
| tt | 52.5 dB | 56.1 dB | 9.3 ns | 10.9 ns |
| ss_hot | 51.2 dB | 51.8 dB | 12.1 ns | 12.9 ns |
| ss_cold | 46.1 dB | 38.1 dB | 14.9 ns | 16.2 ns |
| ff_cold | 54.4 dB | 50.2 dB | 14.5 ns | 16.2 ns |
| ff_hot | 45.2 dB | 40.7 dB | 5.8 ns | 6.7 ns |
| tt_low | 47.4 dB | 52.3 dB | 12.5 ns | 14.5 ns |
| tt_high | 60.1 dB | 48.5 dB | 6.6 ns | 8.2 ns |
| ss_16_cold_high | 70.1 dB | 37.8 dB | 7.9 ns | 8.6 ns |
| ss_16_hot_high | 53.3 dB | 38.6 dB | 6.5 ns | 6.8 ns |
| ss_195_cold_low | 49.2 dB | 43.3 dB | 13.8 ns | 16.0 ns |
| ss_195_cold_high | 63.6 dB | 53.5 dB | 7.3 ns | 8.2 ns |
| ss_195_hot_low | 52.5 dB | 40.3 dB | 10.8 ns | 12.2 ns |
| ss_195_hot_high | 51.4 dB | 54.7 dB | 6.2 ns | 6.9 ns |
| ff_16_cold_low | 52.3 dB | 45.6 dB | 15.7 ns | 17.7 ns |
| ff_16_cold_high | 74.8 dB | 57.1 dB | 8.7 ns | 10.2 ns |
| ff_16_hot_low | 48.8 dB | 41.1 dB | 12.3 ns | 13.1 ns |
| ff_16_hot_high | 49.9 dB | 38.0 dB | 6.7 ns | 7.0 ns |
| ff_195_cold_high | 65.8 dB | 65.1 dB | 7.8 ns | 9.9 ns |
| ff_195_hot_low | 51.9 dB | 46.0 dB | 11.6 ns | 12.7 ns |

| Corner | Swing, codes 0 and 31 | Duty cycle, codes 0 and 31 |
|---|---|---|
| tt | 103.6, 102.6% | 49.38, 49.61% |
| ss_hot | 104.0, 104.0% | 49.69, 49.83% |
| ss_cold | 105.4, 105.3% | 49.69, 50.09% |
| ff_cold | 102.8, 101.3% | 48.86, 49.21% |
| ff_hot | 101.7, 102.0% | 48.06, 48.56% |
| tt_low | 102.7, 102.4% | 49.32, 49.73% |
| tt_high | 103.0, 102.2% | 48.96, 49.37% |
| ss_16_cold_high | 104.3, 105.5% | 48.80, 49.49% |
| ss_16_hot_high | 104.1, 103.9% | 49.15, 49.62% |
| ss_195_cold_low | 102.2, 103.7% | 49.66, 49.65% |
| ss_195_cold_high | 103.6, 104.2% | 48.91, 49.31% |
| ss_195_hot_low | 102.5, 102.5% | 49.12, 49.33% |
| ss_195_hot_high | 102.6, 102.6% | 48.74, 49.15% |
| ff_16_cold_low | 105.3, 103.6% | 50.05, 49.84% |
| ff_16_cold_high | 102.1, 103.8% | 49.26, 49.70% |
| ff_16_hot_low | 102.3, 102.4% | 49.25, 49.19% |
| ff_16_hot_high | 102.3, 102.5% | 48.98, 49.17% |
| ff_195_cold_high | 101.9, 101.4% | 48.96, 49.03% |
| ff_195_hot_low | 101.0, 101.7% | 48.82, 48.93% |

The bias table gives the settling time of each power-up case and their worst, bias_startup. The 100 us ramp settled before the ramp ended everywhere, which the bench prints as 0, and is left out.

| Corner | 1 us ramp | Settled supply | REF late | bias_startup | I_U |
|---|---|---|---|---|---|
| tt | 0.38 us | 0.76 us | 0.70 us | 0.76 us | 10.87 uA |
| ss_hot | 0.58 us | 0.96 us | 0.90 us | 0.96 us | 9.59 uA |
| ss_cold | 0.58 us | 0.78 us | 0.71 us | 0.78 us | 5.16 uA |
| ff_cold | 0.12 us | 0.56 us | 0.50 us | 0.56 us | 5.80 uA |
| ff_hot | 0.29 us | 0.71 us | 0.67 us | 0.71 us | 22.90 uA |
| tt_low | 0.39 us | 0.81 us | 0.74 us | 0.81 us | 7.46 uA |
| tt_high | 0.34 us | 0.71 us | 0.65 us | 0.71 us | 15.77 uA |
| ss_16_cold_high | 0.49 us | 0.71 us | 0.64 us | 0.71 us | 10.41 uA |
| ss_16_hot_high | 0.46 us | 0.81 us | 0.76 us | 0.81 us | 21.38 uA |
| ss_195_cold_low | 0.15 us | 0.58 us | 0.52 us | 0.58 us | 5.67 uA |
| ss_195_cold_high | 0.23 us | 0.58 us | 0.53 us | 0.58 us | 11.36 uA |
| ss_195_hot_low | 0.37 us | 0.80 us | 0.74 us | 0.80 us | 10.25 uA |
| ss_195_hot_high | 0.28 us | 0.68 us | 0.63 us | 0.68 us | 23.13 uA |
| ff_16_cold_low | 0.51 us | 0.85 us | 0.78 us | 0.85 us | 5.31 uA |
| ff_16_cold_high | 0.46 us | 0.78 us | 0.71 us | 0.78 us | 10.57 uA |
| ff_16_hot_low | 0.62 us | 1.02 us | 0.96 us | 1.02 us | 9.69 uA |
| ff_16_hot_high | 0.46 us | 0.84 us | 0.79 us | 0.84 us | 21.49 uA |
| ff_195_cold_high | 0.26 us | 0.63 us | 0.58 us | 0.63 us | 11.43 uA |
| ff_195_hot_low | 0.42 us | 0.84 us | 0.79 us | 0.84 us | 10.28 uA |

Every row is met at every crossing. The common-mode decay is least at ss_16_cold_high (37.8 dB at code 31), the amplitude loop is slowest at ff_16_cold_low (17.7 ns), and the bias is slowest at ff_16_hot_low (1.02 us).
