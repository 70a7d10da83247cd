# Corner crossings

The locked corners pair the slow transistors with low supply and high R and C, and the fast ones with high supply and low R and C.
The specification's ranges also allow the other pairings, so before the corners count as closed we ran the shortest bench of each block once at six crossings, outside CI.
Every figure below comes from the schematic netlists (signoff prints "met on the schematic"), with no mismatch samples, of an earlier tree: the core had fixed arrays of 36 and 10 units and the first amplitude control, and was not yet simulated from its extraction. The crossings have not been run on the present circuit.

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
Each run was made from the project's root as

    signoff sim tests/cases/crossings.toml BENCH --corner NAME --out OUT

with BENCH one of bias, startup, stability, buffer and tune, and OUT a scratch folder of its own for every run.
Every run exited with status 0 and printed all its figures, so no run failed to give a figure.

The core changed while the runs were made, so two versions were simulated:

| Version | Commit | lucai_half | Runs |
|---|---|---|---|
| A | feffba6 and ba4ed3f | 5 fF estimated wire load on X and Y | tune (100 ns segments) and stability at all six crossings, startup at all but ff_highrc |
| B | f000954 | estimated wire loads dropped | startup at ff_highrc, buffer at all six crossings, tune (60 ns segments) again at all six in out folders ending in _b, tune and startup at tt |

Every startup run used the small kick (1% of the supply through one MIM unit).
The bias bench simulates lucai_bias alone, which neither version changed.
The changes to signoff/lucai.toml in the same period touched only the margin rows and the trim bench's time limit.

## Results

Every row is met at every crossing.

### Tuning (tune bench)

Rows: tune_code0 > 660 MHz, tune_code31 < 540 MHz, tune_step <= 3%.

| Crossing | Version | Code 0 | Code 16 | Code 31 | Largest step | Rows |
|---|---|---|---|---|---|---|
| ss_195_cold | A | 768.12 MHz | 530.94 MHz | 412.63 MHz | 2.76% | met |
| ff_16_hot | A | 754.41 MHz | 544.58 MHz | 433.23 MHz | 2.40% | met |
| tt_16 | A | 748.72 MHz | 527.58 MHz | 414.01 MHz | 2.59% | met |
| tt_195 | A | 785.80 MHz | 556.72 MHz | 438.60 MHz | 2.53% | met |
| ss_lowrc | A | 714.06 MHz | 511.08 MHz | 404.89 MHz | 2.52% | met |
| ff_highrc | A | 785.58 MHz | 548.95 MHz | 429.85 MHz | 2.70% | met |

The same bench on version B, with tt added for comparison:

| Corner | Version | Code 0 | Code 16 | Code 31 | Largest step | Rows |
|---|---|---|---|---|---|---|
| tt | B | 783.87 MHz | 552.12 MHz | 433.42 MHz | 2.58% | met |
| ss_195_cold | B | 777.77 MHz | 535.77 MHz | 415.57 MHz | 2.79% | met |
| ff_16_hot | B | 766.27 MHz | 551.01 MHz | 437.40 MHz | 2.42% | met |
| tt_16 | B | 759.18 MHz | 533.08 MHz | 417.45 MHz | 2.61% | met |
| tt_195 | B | 796.74 MHz | 562.34 MHz | 442.17 MHz | 2.56% | met |
| ss_lowrc | B | 725.61 MHz | 517.68 MHz | 408.95 MHz | 2.54% | met |
| ff_highrc | B | 795.07 MHz | 553.70 MHz | 432.73 MHz | 2.73% | met |

No code reversed its neighbour at any crossing.
Version B reads code 0 9 to 12 MHz higher and code 31 3 to 4 MHz higher, from the dropped wire estimates and the shorter segments together.
The least margin is code 0 at ss_lowrc (8% above 660 MHz on version A, 10% on version B), and code 31 stays at least 97 MHz below 540 MHz everywhere.

### Start-up (startup bench)

Rows: startup_code0 and startup_code31 <= 200 ns.
Headroom is V_DS - V_dsat over the settled swing, the lesser of codes 0 and 31.

| Crossing | Version | t90 code 0 | t90 code 31 | Amplitude code 0, 31 | M4 | M5 | Tail | Rows |
|---|---|---|---|---|---|---|---|---|
| ss_195_cold | A | 0.97 ns | 1.82 ns | 42.8, 42.3 mV | 0.532 V | 0.269 V | 0.318 V | met |
| ff_16_hot | A | 1.28 ns | 2.38 ns | 52.9, 52.4 mV | 0.374 V | 0.173 V | 0.192 V | met |
| tt_16 | A | 1.09 ns | 1.94 ns | 46.0, 45.5 mV | 0.227 V | 0.271 V | 0.311 V | met |
| tt_195 | A | 1.04 ns | 1.94 ns | 47.6, 47.1 mV | 0.655 V | 0.186 V | 0.227 V | met |
| ss_lowrc | A | 1.18 ns | 2.03 ns | 55.9, 55.3 mV | 0.102 V | 0.310 V | 0.348 V | met |
| ff_highrc | B | 1.12 ns | 2.42 ns | 39.7, 39.3 mV | 0.816 V | 0.136 V | 0.144 V | met |
| tt | B | 1.03 ns | 1.89 ns | 47.0, 46.5 mV | 0.471 V | 0.222 V | 0.266 V | met |

The t90 figures do not describe growth.
In the first nanosecond after EN the differential voltage at Y reaches 120 to 380 mV at code 0 and 10 to 67 mV at code 31, far more than the kick's 0.5 mV, so the EN edge itself drives the halves apart.
The first peaks then reach 160 to 330 mV per side, four to seven times the settled amplitude, and the first peak above 90% of the final amplitude comes almost at once.
The amplitude control then pulls the swing down, and the last peak more than 10% from the final amplitude falls 57 to 84 ns after EN at every crossing.
Both readings were taken from the same records by scratch scripts (jump.py and overshoot.py in the run folder, on the project's measure module), and the settling is also within 200 ns.
M4 has its least headroom at ss_lowrc (0.10 V), and the tail and M5 theirs at ff_highrc (0.14 V).

### Stability (stability bench)

Rows: cm_stability >= 20 dB, level_stability <= 150 ns.

| Crossing | Version | CM decay code 0 | CM decay code 31 | Level settle code 0 | Level settle code 31 | Rows |
|---|---|---|---|---|---|---|
| ss_195_cold | A | 42.4 dB | 38.0 dB | 8.5 ns | 9.8 ns | met |
| ff_16_hot | A | 48.8 dB | 32.5 dB | 11.9 ns | 13.6 ns | met |
| tt_16 | A | 49.0 dB | 33.0 dB | 10.5 ns | 12.9 ns | met |
| tt_195 | A | 53.3 dB | 43.4 dB | 19.7 ns | 10.4 ns | met |
| ss_lowrc | A | 48.1 dB | 28.7 dB | 12.7 ns | 14.5 ns | met |
| ff_highrc | A | 47.0 dB | 40.2 dB | 8.3 ns | 21.7 ns | met |

The set-level step was 18.6 to 22.4% at every crossing.

### Buffer and divider (buffer bench)

Rows: buffer_swing >= 90%, buffer_duty 45 to 55%. Each figure is the range over codes 0 and 31.

| Crossing | Version | Swing | Duty cycle | CK | Buffer current | Rows |
|---|---|---|---|---|---|---|
| ss_195_cold | B | 102.98 to 104.25% | 48.86 to 49.45% | 415 to 778 MHz | 0.24 to 0.30 mA | met |
| ff_16_hot | B | 102.20 to 102.34% | 49.24 to 49.40% | 437 to 766 MHz | 0.30 to 0.35 mA | met |
| tt_16 | B | 102.68 to 103.56% | 49.47 to 50.03% | 417 to 759 MHz | 0.18 to 0.22 mA | met |
| tt_195 | B | 101.92 to 102.47% | 49.15 to 49.29% | 442 to 797 MHz | 0.37 to 0.43 mA | met |
| ss_lowrc | B | 103.81 to 103.85% | 49.80 to 49.97% | 408 to 726 MHz | 0.16 to 0.20 mA | met |
| ff_highrc | B | 101.31 to 101.54% | 48.85 to 49.16% | 433 to 795 MHz | 0.46 to 0.52 mA | met |

### Bias (bias bench)

Row: bias_startup <= 2 us, the worst of the four power-up cases.
The 100 us ramp settled before the ramp ended at every crossing, which the bench prints as 0.

| Crossing | 1 us ramp | Settled supply | REF late | bias_startup | I_U | Row |
|---|---|---|---|---|---|---|
| ss_195_cold | 0.58 us | 0.73 us | 0.66 us | 0.73 us | 11.74 uA | met |
| ff_16_hot | 0.73 us | 1.06 us | 0.99 us | 1.06 us | 9.43 uA | met |
| tt_16 | 0.81 us | 0.95 us | 0.87 us | 0.95 us | 9.82 uA | met |
| tt_195 | 0.56 us | 0.84 us | 0.76 us | 0.84 us | 11.35 uA | met |
| ss_lowrc | 0.87 us | 1.05 us | 0.97 us | 1.05 us | 9.06 uA | met |
| ff_highrc | 0.51 us | 0.77 us | 0.71 us | 0.77 us | 11.86 uA | met |
