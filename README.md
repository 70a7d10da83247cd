# LUCAI

LUCAI is a 600 MHz clock oscillator for one tile of a machine-learning accelerator on SKY130, trimmed at power-up to within 2% of 600 MHz without an inductor.
The resonator is a differential gyrator-C active inductor built from two grounded halves in nfet_01v8_lvt.
In each half a res_high_po feedback resistor Rf runs from the gate G of the transconductor M1 to the resonator node X, which raises the inductance and cuts its loss at the same current.
A cross-coupled pair on the Y nodes sustains the oscillation, and an amplitude control (lucai_level) sets the pair's tail so that the swing at Y stays near 50 to 80 mV a side, inside the gyrator's linear range.
A 5-bit bank of the common MIM unit sits on each of the four resonator nodes, with 2, 4, 7, 14 and 28 units for bits 0 to 4 on X and 1, 2, 4, 7 and 14 on Y: fewer than binary on the upper bits, because an off bit's switch node keeps a fixed load that weighs most on the small bits.
A self-biased AC-coupled buffer reads Y and drives a divide-by-8 of kit flops and, through a clkbuf_4, the tile's clock.
The bias is a beta multiplier whose resistor is a MIM switched at the 25 MHz reference, so REF must run whenever the oscillator runs.

```
 REF ──> lucai_bias ── PB, NB ──┬──────────────────┐
         (beta multiplier,      │                  │
          switched MIM,     lucai_half         lucai_half
          start-up)          X+    Y+           Y-    X-
                             │     │            │     │
                      bankx ─┤     ├─ bank  bank┤     ├─ bankx   (CODE0..4 to all four)
                             │     ├── lucai_pair ──┤     │        EN, TG, PT
                             │     └── lucai_level ─┘     │        swing at Y -> TG
                             │     └── lucai_buffer ┘     │
                                          │ CK ──> clkbuf_4 ──> CK_OUT (600 MHz)
                                      lucai_div8 ──> CLK_OUT (f/8)
```

## Results

Every figure below comes from ngspice with the kit's models, with the drawn core from its extraction (layout/lucai_layout.py, `make extracted`) and the bias, amplitude control, buffer and divider from their schematics, which are not drawn yet.
The figures come from a whole `signoff run signoff/lucai.toml` of the working tree at 03:33 to 03:48 UTC on 2026-12-25, whose circuit is the one committed with this README (its spec/table.md and values.csv, and its run logs for the sample figures and the headroom). The last line of `signoff run` says whether the whole is signed off, and signoff/pending lists every open item with its reason. signoff's table says 'on the schematic' for every row, and its notes name the undrawn cells that it simulated from their netlists; the core in these runs is the extracted one, which lucai_core's [[cell]] entry in signoff/lucai.toml names.

The five corners are tt (1.8 V, 27 C, typical R and C), ss_hot (ss, 1.6 V, 105 C), ss_cold (ss, 1.6 V, -40 C) and ff_cold (ff, 1.95 V, -40 C), the last three with low R and C, and ff_hot (ff, 1.95 V, 105 C, high R and C). The switched-MIM bias makes high R and C raise the frequency, so the slow corners take low R and C.

| Row | Limit | Worst figure | Corner | Bench |
|---|---|---|---|---|
| tune_code0 | > 660 MHz | 710.0 MHz | ss_cold | tune |
| tune_code31 | < 540 MHz | 490.6 MHz | ff_cold | tune |
| tune_step | at most 3% | 2.81% | ff_hot | tune |
| startup_code0, startup_code31 | at most 200 ns | 36.6 and 26.7 ns | ff_cold | startup |
| margin_gm_code0 | at least 1.5, 40 samples | 1.591 (sample 40) | ss_hot | margin |
| margin_gm_code31 | at least 1.5, 40 samples | 1.449 (sample 40), missed | ss_hot | margin |
| margin_f_code0, margin_f_code31 | > 660 and < 540 MHz, 40 samples | 713.3 MHz (sample 17) and 481.3 MHz (sample 16) | ss_hot | margin |
| buffer_swing | at least 90% | 101.3% | ff_cold | buffer |
| buffer_duty | 45 to 55% | 48.06% | ff_hot | buffer |
| power | at most 5.2 mW | 3.16 mW | tt | power |
| main_typical | at most 2% | 0.63% (code 15, 603.8 MHz) | tt | trim |
| bias_startup | at most 2 us | 0.96 us | ss_hot | bias |
| cm_stability | at least 20 dB | 38.1 dB | ss_cold | stability |
| level_stability | at most 150 ns | 16.2 ns | ss_cold | stability |
| ac_agree_code0, ac_agree_code31 (project rows) | within 2% | +1.86% and -1.48% | ff_hot, ff_cold | margin |
| g_res_code0, g_res_code31 (project rows) | > 0 mS | 0.489 and 0.527 mS | ss_cold | margin |
| recovery (project row) | at most 100 ns | 35.8 ns | ss_hot | margin |
| recovery_samples (project row) | at most 100 ns, 40 samples | 74.3 ns (sample 39) | ss_hot | margin |
| rf_q_gain (project row) | at least 1 | 2.86 | ff_cold | rfq |
| tune_monotonic (project row) | no reversal | 0 | every corner | tune |
| phase_noise (stretch) | at most -95 dBc/Hz | -70.3 dBc/Hz, Leeson estimate from .noise | ff_hot | pn |
| cal_time, cal_error, model_agreement, main_every_corner, rtl_*, flow_* | | not built | | |

margin_gm_code31 is missed in one of the 40 samples. In sample 40 the halves alone put 29 mV between YP and YN, and the cross-coupled pair, whose gates take each other's drain at DC, doubles it to 56 mV at its operating point, so the pair carries 101 and 39 uA and its negative conductance falls by about a fifth. Three attempts are recorded in doc/attempts ("Code-31 margin"); the third shows in a scratch copy that gates coupled for AC alone lift sample 40 to 1.58, which needs a new drawing of the pair.

| Frequency at code | 0 | 16 | 31 |
|---|---|---|---|
| tt | 798.7 MHz | 593.6 MHz | 487.4 MHz |
| ss_hot | 732.4 MHz | 563.2 MHz | 471.1 MHz |
| ss_cold | 710.0 MHz | 538.2 MHz | 445.8 MHz |
| ff_cold | 785.3 MHz | 592.7 MHz | 490.6 MHz |
| ff_hot | 783.6 MHz | 569.7 MHz | 463.8 MHz |

Code 0 keeps 7.6% above 660 MHz at its worst corner and code 31 9.1% below 540 MHz, against the 5% that the tuning was recentred for.

### Mismatch

The margin bench runs 40 fixed-seed mismatch samples at ss_hot on the extracted core and prints PB and NB for each.

| Figure over the 40 samples | Mean | One sigma | Least | Greatest |
|---|---|---|---|---|
| PB | 432.5 mV | 4.63 mV | 424.6 mV | 444.5 mV |
| NB | 646.2 mV | 2.27 mV | 641.2 mV | 650.3 mV |
| Pair over loss, code 0 | 1.801 | 0.053 | 1.591 | 1.881 |
| Pair over loss, code 31 | 1.651 | 0.051 | 1.449 | 1.730 |
| Frequency, code 0 | 732.5 MHz | 7.1 MHz | 713.3 MHz | 747.3 MHz |
| Frequency, code 31 | 470.8 MHz | 5.7 MHz | 458.4 MHz | 481.3 MHz |
| Swing a side, code 0 | 73.9 mV | 10.8 mV (14.6%) | 45.4 mV | 91.6 mV |
| Recovery after the step to code 31 | 30.1 ns | 14.2 ns | 16.0 ns | 74.3 ns |

Without mismatch the pair over loss at ss_hot is 1.84 at code 0 and 1.69 at code 31.
A second draw of 40 samples (`signoff sim signoff/lucai.toml margin --corner ss_hot --seed 2`, 04:09 to 04:13 UTC, outside CI, the same circuit) ran in every sample with the same pattern: pair over loss at least 1.624 at code 0 and 1.469 at code 31 (one sample below 1.5 again), code 0 at least 721.4 MHz and code 31 at most 479.2 MHz, recovery at most 55.1 ns, PB sigma 4.27 mV and swing sigma 7.8 mV on a mean of 71.4 mV (10.9%).

### Headroom and swing

The startup bench prints the least V_DS - V_dsat of M4, M5 and the tail over the settled swing, at codes 0 and 31, and the swing a side.

| Corner | M4 | M5 | Tail | Swing a side |
|---|---|---|---|---|
| tt | 454 mV | 202 mV | 265 mV | 63.5 mV |
| ss_hot | 77 mV | 284 mV | 356 mV | 74.3 mV |
| ss_cold | 165 mV | 397 mV | 408 mV | 51.4 mV |
| ff_cold | 790 mV | 265 mV | 236 mV | 49.6 mV |
| ff_hot | 539 mV | 57 mV | 176 mV | 81.2 mV |

Each device keeps at least 50 mV at the five corners. The set swing runs from 22% below its typical value (ff_cold) to 28% above it (ff_hot), because the rectifier runs near weak inversion and follows temperature. The corner crossings note gives the same figures at the other fourteen pairings of process, supply, temperature and R and C. Two of them miss the 50 mV, M4 by 36 mV into triode at ss, 1.6 V, 105 C with high R and C and M5 by 3 mV at ff, 1.6 V, 105 C with high R and C, and both are listed in signoff/pending.
The start-up figure is the time to the first peak above 90% of the settled swing. At ff_cold the pair's margin at the start tail is about 1.0, so the control raises TG before the swing grows, which takes 37 ns at code 0.

## Layout

layout/lucai_layout.py draws the core in Magic in about 2 seconds: both halves mirrored, the two Rf side by side at the centre line with their dummy, M2 in its deep n-well, the pair interdigitated with dummies, and the four banks and the fixed arrays as unit-MIM arrays with dummy rings.
`signoff run signoff/lucai_core.toml` (03:34 UTC on 2026-12-25, working tree) passes DRC (Magic and KLayout), LVS and extraction for all five drawn cells (core 28,284 um2). Its one row, q_rf_extracted (Q at Y with Rf, code 16, pair off), runs on the drawn core alone with its bias from copies of the bias cell's output diodes (benches/rfq_core.sp) and is at least 1.10 (ff_hot), and its planted layout fault is caught. Its last line was SIGNOFF PASS.
`make extracted` takes Magic's extraction from `signoff extract` and merges each transistor's fingers into one device (layout/merge_fingers.py and the speed note), and signoff/lucai.toml simulates that netlist for every bench, so every row above runs on the extracted core with the undrawn blocks (bias, amplitude control, buffer, divider) from their schematics.

The extracted wiring capacitors sum to about 48 fF on each X node, 39 and 40 fF on YP and YN and 6.6 fF on each G node. G matters most, because Rf and the capacitance at G set the inductance: the first drawing carried 24.6 fF there and ran 34% slow at code 0. The fixed MIM arrays are six units on each X node and none on Y, where the wiring and the devices carry the capacitance. The layout failure notes give each step.
The schematic core lacks the drawn wiring, so it runs far faster than the extracted one and the bank weights, set for the drawn load, do not fit it. The rows are signed off on the extracted core, for which the sizes were set, and no schematic-core run of this circuit was made.

![Layout of the core](doc/plots/lucai_core_layout.png)

The picture is drawn by layout/snapshot.py in KLayout (`make plots`).

## Tools

The project needs the tools of the chip machine: ngspice 45, xschem, Magic, KLayout, the sky130A kit under $PDK_ROOT, Python 3, and `signoff`, the sign-off command installed on the machine.
NumPy and pytest come from PyPI into a virtual environment under build/ (`make venv`).
signoff is the project's sign-off, and only a run whose last line is SIGNOFF PASS is signed off.
`signoff run signoff/lucai.toml` runs every bench at every corner of the locked rows and compares the project's copy of the lock.

## Use

| Command | What it does |
|---|---|
| `make` | netlists every leaf cell from xschem/ into build/xschem/, draws the core into build/layout/, extracts it into build/extracted/ and builds the virtual environment |
| `make sim` | runs the whole circuit's trim search at typical in one transient (the trim bench), one line a step; about 4 minutes |
| `make extracted` | the core's extraction with merged fingers, which signoff/lucai.toml simulates |
| `make test` | runs the measurement and netlist tests in tests/ in the virtual environment |
| `make signoff` | the whole sign-off of signoff/lucai.toml |
| `signoff sim signoff/lucai.toml BENCH --corner C` | one bench at one corner (tt, ss_hot, ss_cold, ff_cold, ff_hot), while working |

`.ci/run` is what CI runs: it builds from source, runs `signoff run` on each configuration in signoff/, prints signoff/pending and runs `make test`.

## CPU time

`.ci/run` in a fresh clone of commit b801d6f with an empty HOME took 15.4 minutes on 8 cores and 104.3 CPU minutes (user time of the whole script) from 04:14 to 04:30 UTC on 2026-12-25. Its sign-off of signoff/lucai.toml ended SIGNOFF OPEN, with every failed item in signoff/pending, signoff/lucai_core.toml ended SIGNOFF PASS, and its values.csv is the same as that of the working-tree run whose figures are given above.
The table gives the minutes of single-thread ngspice runs per bench in that CI run, summed over corners and samples (wall time of each run, read from the run folders' file times, which the busy host inflates a little).

| Bench | Runs | Minutes |
|---|---|---|
| margin | 45 | 40.9 |
| tune | 5 | 12.2 |
| buffer | 5 | 12.1 |
| stability | 5 | 8.1 |
| bias | 5 | 6.2 |
| startup | 5 | 6.2 |
| planted circuit fault (bias bench at five corners) | 5 | 5.4 |
| pn | 5 | 4.9 |
| trim | 1 | 4.2 |
| power | 1 | 3.1 |
| rfq | 5 | 0.7 |
| lucai_core: DRC, LVS, extraction, rfq on the extracted core, layout fault | 5 | 0.5 (user time of its whole run at 03:34 UTC) |

The benches that read Y leave the divider out of their fixtures (the speed note, "The divider in the benches that read Y"). The planted bank fault (tests/faults/bank_weight.patch) needs a new layout and the tune bench at five corners, about 12 CPU minutes by this run's tune figure, and runs only with `signoff run --release`; CI runs the bias start-up fault in its place.
The transistor benches were to fit 95 CPU minutes at five corners, so that the model, the top bench at five corners, the logic and its flow fit in the 200 CPU minutes that a 2-core machine has in CI's 120 minutes. `.ci/run` took 104.3, so that budget is missed by about a tenth and stands in signoff/pending; the margin samples and the tune and buffer benches are where most of it goes. On a 2-core machine the script should take about 55 minutes.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: lucai_bias, lucai_half, lucai_pair, lucai_level, lucai_bank (Y), lucai_bankx (X), lucai_buffer, lucai_div8 |
| spice/ | lucai_core and lucai, hand-written SPICE above the leaf cells |
| benches/ | plain ngspice decks and their shared fixtures |
| lucai/ | measurements that the benches' post scripts run, and the trim search |
| layout/ | the Python script that draws the core in Magic, and the planted layout fault |
| tests/ | pytest tests of the measurement code, and the planted circuit fault in tests/faults/ |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, crossings, speed note, failures and plots |

## Ports of lucai

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.6 to 1.95 V |
| REF | in | 25 MHz reference, which must run whenever EN is high |
| EN | in | enables the pair and the amplitude control; with EN low TG rests on NB, the tail's start value |
| RST_N | in | resets the divider |
| CODE0..CODE4 | in | tuning code, CODE4 the MSB; a higher code gives a lower frequency |
| CLK_OUT | out | f/8 for the trim counter |
| CK_OUT | out | the 600 MHz clock for the tile, through a clkbuf_4; the benches load it with four clkbuf_8 inputs and 30 fF |
