# Corner crossings

The locked corners pair the slow transistors with low supply and high R and C, and the fast ones with high supply and low R and C.
The specification's ranges also allow the other pairings, so the shortest bench of each block was run once at six crossings, outside CI.
Every figure below comes from the drawn core's extraction with merged fingers (make extracted) and the bias, amplitude control, buffer and divider on their schematics, as in every bench of signoff/lucai.toml, with no mismatch samples.
The runs were made in the working tree between 16:14 and 16:30 UTC on 2026-12-24 with the circuit of the commit that weighted the bank units (X 2, 4, 7, 14, 28 and Y 1, 2, 4, 7, 14 units), and they replace the figures of an earlier schematic core that this page held before. The fixtures of the benches that read Y still held the divider then; it has since been left out of them, which moved no row's worst figure at the four locked corners by more than 0.2% (the speed note, "The divider in the benches that read Y").

| Crossing | Transistors | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_195_cold | ss | 1.95 V | -40 C | high |
| ff_16_hot | ff | 1.6 V | 105 C | low |
| tt_16 | tt | 1.6 V | 27 C | typical |
| tt_195 | tt | 1.95 V | 27 C | typical |
| ss_lowrc | ss | 1.6 V | 105 C | low |
| ff_highrc | ff | 1.95 V | -40 C | high |

## Method

The crossings are [[corner]] entries in a configuration, tests/cases/crossings.toml, that holds `include = "signoff/lucai.toml"` and the six corners of the table, written exactly as the locked corners are.
Included files add up, so the locked corners and rows stay as they are.
Each of the 30 runs was made from the project's root, eight at a time, as

    signoff sim tests/cases/crossings.toml BENCH --corner NAME --out OUT -j 1

with BENCH one of tune, startup, stability, buffer and bias, and OUT a scratch folder of its own for every run.
Every run exited with status 0 and printed all its figures. The "Rows" column gives signoff's verdict on each row that the bench serves, as it printed it ("met").

## Results

Every row is met at every crossing.

### Tuning (tune bench)

Rows: tune_code0 > 660 MHz, tune_code31 < 540 MHz, tune_step <= 3%, tune_monotonic (no reversal).

| Crossing | Code 0 | Code 16 | Code 31 | Largest step | Reversals | Rows |
|---|---|---|---|---|---|---|
| ss_195_cold | 788.97 MHz | 576.90 MHz | 467.73 MHz | 2.64% | 0 | met, met, met, met |
| ff_16_hot | 721.98 MHz | 563.40 MHz | 473.67 MHz | 1.94% | 0 | met, met, met, met |
| tt_16 | 742.66 MHz | 560.85 MHz | 462.42 MHz | 2.28% | 0 | met, met, met, met |
| tt_195 | 777.36 MHz | 588.66 MHz | 486.61 MHz | 2.27% | 0 | met, met, met, met |
| ss_lowrc | 688.21 MHz | 535.37 MHz | 448.96 MHz | 2.06% | 0 | met, met, met, met |
| ff_highrc | 803.78 MHz | 590.05 MHz | 480.22 MHz | 2.64% | 0 | met, met, met, met |

The least margin is code 0 at ss_lowrc, 688.2 MHz (4.3% above 660 MHz), where slow transistors meet low R and C at 105 C; code 31 stays at least 53 MHz below 540 MHz everywhere.

### Start-up (startup bench)

Rows: startup_code0 and startup_code31 <= 200 ns.
t90 is the time from EN to the first peak above 90% of the settled swing. Headroom is V_DS - V_dsat over the settled swing, the lesser of codes 0 and 31.

| Crossing | t90 code 0 | t90 code 31 | Swing a side, code 0, 31 | M4 | M5 | Tail | Rows |
|---|---|---|---|---|---|---|---|
| ss_195_cold | 1.00 ns | 1.57 ns | 49.1, 48.9 mV | 0.537 V | 0.256 V | 0.328 V | met, met |
| ff_16_hot | 1.32 ns | 2.02 ns | 58.1, 57.8 mV | 0.375 V | 0.162 V | 0.206 V | met, met |
| tt_16 | 1.12 ns | 1.73 ns | 51.5, 51.2 mV | 0.229 V | 0.260 V | 0.326 V | met, met |
| tt_195 | 1.06 ns | 1.66 ns | 53.7, 53.4 mV | 0.658 V | 0.173 V | 0.238 V | met, met |
| ss_lowrc | 1.32 ns | 1.88 ns | 61.7, 61.3 mV | 0.104 V | 0.300 V | 0.370 V | met, met |
| ff_highrc | 1.07 ns | 1.87 ns | 45.2, 45.0 mV | 0.819 V | 0.123 V | 0.148 V | met, met |

M4 has its least headroom at ss_lowrc (0.10 V), and M5 and the tail theirs at ff_highrc (0.12 and 0.15 V).

### Stability (stability bench)

Rows: cm_stability >= 20 dB, level_stability <= 150 ns.

| Crossing | CM decay code 0 | CM decay code 31 | Level settle code 0 | Level settle code 31 | Set-level step | Rows |
|---|---|---|---|---|---|---|
| ss_195_cold | 62.3 dB | 64.0 dB | 5.8 ns | 6.8 ns | 18.8 to 19.1% | met, met |
| ff_16_hot | 50.1 dB | 47.0 dB | 10.3 ns | 12.6 ns | 21.9 to 22.1% | met, met |
| tt_16 | 54.3 dB | 61.1 dB | 8.3 ns | 10.6 ns | 20.8 to 20.8% | met, met |
| tt_195 | 65.6 dB | 57.8 dB | 7.6 ns | 9.1 ns | 20.1 to 20.2% | met, met |
| ss_lowrc | 46.0 dB | 44.3 dB | 10.6 ns | 12.2 ns | 19.8 to 19.9% | met, met |
| ff_highrc | 65.8 dB | 63.9 dB | 6.3 ns | 7.9 ns | 21.4 to 21.5% | met, met |

### Buffer and divider (buffer bench)

Rows: buffer_swing >= 90%, buffer_duty 45 to 55%. Each figure is the range over codes 0 and 31.

| Crossing | Swing | Duty cycle | CK | Buffer current | Rows |
|---|---|---|---|---|---|
| ss_195_cold | 103.91 to 104.54% | 48.75 to 49.40% | 468 to 789 MHz | 0.24 to 0.29 mA | met, met |
| ff_16_hot | 102.19 to 102.35% | 49.41 to 49.47% | 473 to 722 MHz | 0.30 to 0.33 mA | met, met |
| tt_16 | 103.39 to 104.61% | 49.81 to 50.04% | 462 to 743 MHz | 0.18 to 0.22 mA | met, met |
| tt_195 | 101.79 to 101.85% | 48.98 to 49.39% | 486 to 777 MHz | 0.36 to 0.41 mA | met, met |
| ss_lowrc | 103.77 to 104.33% | 49.93 to 50.01% | 448 to 688 MHz | 0.16 to 0.19 mA | met, met |
| ff_highrc | 101.19 to 101.64% | 48.88 to 49.13% | 480 to 804 MHz | 0.45 to 0.51 mA | met, met |

### Bias (bias bench)

Row: bias_startup <= 2 us, the worst of the four power-up cases.
The 100 us ramp settled before the ramp ended at every crossing, which the bench prints as 0.
The bias bench simulates lucai_bias alone, which has not changed since the earlier crossings, and its figures are the same as then.

| Crossing | 1 us ramp | 100 us ramp | Settled supply | REF late | bias_startup | I_U | Row |
|---|---|---|---|---|---|---|---|
| ss_195_cold | 0.58 us | 0.00 us | 0.73 us | 0.66 us | 0.73 us | 11.74 uA | met |
| ff_16_hot | 0.73 us | 0.00 us | 1.06 us | 0.99 us | 1.06 us | 9.43 uA | met |
| tt_16 | 0.81 us | 0.00 us | 0.95 us | 0.87 us | 0.95 us | 9.82 uA | met |
| tt_195 | 0.56 us | 0.00 us | 0.84 us | 0.76 us | 0.84 us | 11.35 uA | met |
| ss_lowrc | 0.87 us | 0.00 us | 1.05 us | 0.97 us | 1.05 us | 9.06 uA | met |
| ff_highrc | 0.51 us | 0.00 us | 0.77 us | 0.71 us | 0.77 us | 11.86 uA | met |
