# LUCAI

LUCAI is a 600 MHz clock oscillator for one tile of a machine-learning accelerator on SKY130, trimmed at power-up to within 2% of 600 MHz without an inductor.
The resonator is a differential gyrator-C active inductor built from two grounded halves in nfet_01v8_lvt.
In each half a res_high_po feedback resistor Rf runs from the gate G of the transconductor M1 to the resonator node X, which raises the inductance and cuts its loss at the same current.
A cross-coupled pair on the Y nodes sustains the oscillation, and an amplitude control (lucai_level) sets the pair's tail so that the swing at Y stays near 40 to 60 mV a side, inside the gyrator's linear range.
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
The figures come from the `signoff run signoff/lucai.toml` of `.ci/run` in a fresh clone of commit 8668914 at 17:52 UTC on 2026-12-24 (its spec/table.md, and its post and run logs for the sample numbers and the headroom). The last lines of `signoff run` say whether the whole is signed off, and signoff/pending lists every open item with its reason. signoff's table says 'met on the schematic' for every row, and its notes name the undrawn cells that it simulated from their netlists; the core in these runs is the extracted one, which lucai_core's [[cell]] entry in signoff/lucai.toml names.

| Row | Limit | Worst figure | Corner | Bench |
|---|---|---|---|---|
| tune_code0 | > 660 MHz | 718.0 MHz | ss_hot | tune |
| tune_code31 | < 540 MHz | 491.2 MHz | ff_cold | tune |
| tune_step | at most 3% | 2.61%, from code 0 to 1 | ss_cold | tune |
| startup_code0, startup_code31 | at most 200 ns | 1.3 and 4.2 ns | ff_cold | startup |
| margin_gm_code0, margin_gm_code31 | at least 1.5, 40 samples | 2.18 and 1.72 (sample 5) | ss_hot | margin |
| margin_f_code0, margin_f_code31 | > 660 and < 540 MHz, 40 samples | 687.9 MHz (sample 4) and 444.2 MHz (sample 28) | ss_hot | margin |
| buffer_swing | at least 90% | 101.9% | ff_cold | buffer |
| buffer_duty | 45 to 55% | 49.00% | ss_cold | buffer |
| power | at most 5.2 mW | 3.07 mW | tt | power |
| main_typical | at most 2% | 0.53% (code 14, 596.8 MHz) | tt | trim |
| bias_startup | at most 2 us | 1.04 us | ss_hot | bias |
| cm_stability | at least 20 dB | 37.4 dB | ss_hot | stability |
| level_stability | at most 150 ns | 13.7 ns | ff_cold | stability |
| ac_agree_code0, ac_agree_code31 (project rows) | within 2% | +1.84% and -1.22% | ss_hot, ff_cold | margin |
| g_res_code0, g_res_code31 (project rows) | > 0 mS | 0.599 and 0.715 mS | ss_cold, ff_cold | margin |
| rf_q_gain (project row) | at least 1 | 2.69 | ff_cold | rfq |
| tune_monotonic (project row) | no reversal | 0 | every corner | tune |
| phase_noise (stretch) | at most -95 dBc/Hz | -73.1 dBc/Hz, Leeson estimate from .noise | ff_cold | pn |
| cal_time, cal_error, model_agreement, main_every_corner, rtl_*, flow_* | | not built | | |

At tt the extracted core runs at 765.6, 578.9 and 478.1 MHz at codes 0, 16 and 31.

The same benches on the schematic core (`signoff sim signoff/lucai.toml tune startup buffer stability margin rfq --schematic -j 8`, 16:47 to 17:08 UTC, outside CI, not a sign-off, with the divider still in the fixtures) show what the drawn wiring does. The schematic lacks the 52 fF of wiring on each X node and 40 fF on each Y node that the fixed MIMs were cut to make room for, so it runs 1053, 700 and 532 MHz at tt and misses rows that the extracted core meets: tune_code31 551.7 MHz at ff_cold, tune_step 4.08% at ss_cold (weights set for the drawn load), margin_gm_code31 1.28 at ss_hot (4 of 40 samples under 1.5) and ac_agree_code0 +2.04% at ss_hot. The rows are signed off on the extracted core, for which the sizes were set.

| Row | Schematic core | Extracted core |
|---|---|---|
| tune_code0 | 976.8 MHz, ss_hot | 718.0 MHz, ss_hot |
| tune_code31 | 551.7 MHz, ff_cold (missed) | 491.2 MHz, ff_cold |
| tune_step | 4.08%, ss_cold (missed) | 2.61%, ss_cold |
| startup_code0, startup_code31 | 2.4 and 11.1 ns, ff_cold | 1.3 and 4.2 ns, ff_cold |
| margin_gm_code0, margin_gm_code31 | 1.88 and 1.28 (missed), ss_hot sample 3 | 2.18 and 1.72, ss_hot sample 5 |
| margin_f_code0, margin_f_code31 | 941.9 and 483.7 MHz, ss_hot | 687.9 and 444.2 MHz, ss_hot |
| buffer_swing | 101.2%, ff_cold | 101.9%, ff_cold |
| buffer_duty | 48.55%, ss_cold | 49.00%, ss_cold |
| cm_stability | 53.7 dB, ff_cold | 37.4 dB, ss_hot |
| level_stability | 12.6 ns, ff_cold | 13.7 ns, ff_cold |
| ac_agree_code0, ac_agree_code31 | +2.04% (missed), ss_hot; -1.49%, ff_cold | +1.84%, ss_hot; -1.22%, ff_cold |
| rf_q_gain | 2.40, ff_cold | 2.69, ff_cold |

On the schematic M4's headroom at ss_hot is -7 mV (0.10 V at ss_cold), against 3 mV on the extracted core.
With binary banks (2, 4, 8, 16 and 32 units on X) the drawn core stepped 3.88% at the carries from code 7 to 8 and 15 to 16 at ss_cold; the weighted counts were set from the measured curve (doc/attempts, "Tune step on the extracted core", attempts 1 and 2).
The margin rows are met with this tree's draws of the 40 samples. The same seeds drew other offsets on the earlier tree, whose devices came in another order, and there sample 6 stopped oscillating and sample 28 gave 1.41 at code 31, with the nominal ratio at ss_hot about the same (2.16 then, 2.19 now). A second draw of 40 samples on this tree (`signoff sim signoff/lucai.toml margin --corner ss_hot --seed 2`, 16:30 UTC, outside CI) also met every margin row: worst ratios 2.06 and 1.57, worst frequencies 691.1 and 439.4 MHz. So 80 of 80 samples hold on this circuit, but the code-31 ratio comes within 5% of its limit.
The start-up figure is the time to the first peak above 90% of the settled swing; the swing overshoots after EN and the amplitude control settles it within about 100 ns.
The amplitude control, a rectifying pair into an integrator on TG with a loop filter ("Margin, attempt 3" in doc/attempts), holds 41 to 69 mV a side at Y (41 at ff_cold, 46 at ss_cold, 53 at tt, 69 at ss_hot).
The startup bench also prints the least V_DS - V_dsat over the settled swing: M4 0.11 V at ss_cold and only 3 mV at ss_hot, where the swing is largest, M5 0.18 V at ss_hot and the tail 0.18 V at ff_cold.
The crossings in doc/crossings.md (the other pairings of process, supply, temperature and R and C that the specification allows) were run on this circuit's extracted core at 16:14 to 16:30 UTC, with the divider still in the fixtures, and every row is met at all six; the least margin is code 0 at 688.2 MHz with slow transistors, low R and C and 105 C.

## Layout

layout/lucai_layout.py draws the core in Magic in about 2 seconds: both halves mirrored, the two Rf side by side at the centre line with their dummy, M2 in its deep n-well, the pair interdigitated with dummies, and the four banks and the fixed arrays as unit-MIM arrays with dummy rings.
`signoff run signoff/lucai_core.toml` passes DRC (Magic and KLayout), LVS and extraction for all five drawn cells (core 28,368 um2), its one row (q_rf_extracted: Q at Y with Rf, code 16, pair off, 1.39 at ss_hot) runs on the drawn core alone with its bias from copies of the bias cell's output diodes (benches/rfq_core.sp), and its planted layout fault is caught; its last line was SIGNOFF PASS in the fresh-clone CI run of commit 8668914.
`make extracted` takes Magic's extraction from `signoff extract` and merges each transistor's fingers into one device (layout/merge_fingers.py, doc/speed.md), and signoff/lucai.toml simulates that netlist for every bench, so every row above runs on the extracted core with the undrawn blocks (bias, amplitude control, buffer, divider) from their schematics.

The extraction puts 52.2 fF of wiring on each X node, 40.1 and 40.8 fF on YP and YN and 5.0 fF on each G node. G matters most, because Rf and the capacitance at G set the inductance: the first drawing carried 24.6 fF there and ran 34% slow at code 0. The fixed arrays were cut to 20 units on X and none on Y to take the wiring's place. The notes in doc/failures/layout-*.md give each step.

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
| `signoff sim signoff/lucai.toml BENCH --corner C` | one bench at one corner (tt, ss_hot, ss_cold, ff_cold), while working |

`.ci/run` is what CI runs: it builds from source, runs `signoff run` on each configuration in signoff/, prints signoff/pending and runs `make test`.

## CPU time

`.ci/run` in a fresh clone of commit 8668914 with an empty HOME took 16.7 minutes on 8 cores and 115 CPU minutes (user time of the whole script) at 17:52 UTC on 2026-12-24.
The table gives the minutes of single-thread ngspice runs per bench in that run, summed over corners and samples (wall time of each run, read from the run folders' file times, which the busy host inflates a little).

| Bench | Runs | Minutes |
|---|---|---|
| margin | 44 | 44.8 |
| buffer | 4 | 16.1 |
| tune | 4 | 10.6 |
| stability | 4 | 9.4 |
| startup | 4 | 7.5 |
| bias | 4 | 6.1 |
| planted circuit fault (bias bench at four corners) | 4 | 6.0 |
| trim | 1 | 5.3 |
| pn | 4 | 4.3 |
| power | 1 | 3.9 |
| rfq | 4 | 0.6 |
| lucai_core: DRC, LVS, extraction, rfq on the extracted core, layout fault | 4 | 0.3 |

The benches that read Y leave the divider out of their fixtures, which cut their cost by about 40% (the speed note, "The divider in the benches that read Y"); against a whole run of the working tree at 15:41 UTC with the divider in, no row's worst figure moved by more than 0.2% (cm_stability 37.5 to 37.4 dB). The fresh-clone run of commit 5f25d6d, before that change, took 39.7 minutes and 217 CPU minutes on a host that also ran scratch simulations; that of 1ac8904 took 167 on a quieter one. The planted bank fault (tests/faults/bank_weight.patch) needs a new layout and the tune bench at four corners, about 11 CPU minutes by this run's tune figure, and runs only with `signoff run --release`; CI runs the bias start-up fault in its place.
On a 2-core machine the same script should take about 60 minutes, inside CI's 120, which leaves about 85 CPU minutes of the 200 for the model, the top bench at four corners, the trim flow and their faults.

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
