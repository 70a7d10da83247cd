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
The figures come from a whole `signoff run signoff/lucai.toml` of the working tree at 05:40 to 06:00 UTC on 2026-12-25, whose circuit, logic and model are the ones committed with this README (its spec/table.md and values.csv, and its run logs for the sample figures, the headroom and the model). Every transistor figure in it equals that of the earlier whole run of the same circuit at 03:33 to 03:48 UTC, from which the mismatch, headroom and second-draw figures below were taken. The last line of `signoff run` says whether the whole is signed off, and signoff/pending lists every open item with its reason. signoff's table says 'on the schematic' for every transistor row, and its notes name the undrawn cells that it simulated from their netlists; the core in these runs is the extracted one, which lucai_core's [[cell]] entry in signoff/lucai.toml names.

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
| model_agreement | within 3% | 2.46% (code 0) | ff_hot | model |
| cal_time | at most 16 us | 15.51 us (15.48 us with REF 10 us late) | every corner | model |
| cal_error | at most 2% | 0.88% (code 14, REF 10 us late) | tt | model |
| rtl_bench | no failure | 0 | logic | rtl |
| rtl_reset | no unknown output | 0 | logic | rtl |
| flow_setup | at least 0 ns | 0.244 ns | slow Liberty, ss, 1.60 V, 100 C | flow |
| flow_hold | at least 0 ns | 0.147 ns | fast Liberty, ff, 1.95 V, -40 C | flow |
| flow_violations | none | 0 | | flow |
| main_every_corner | at most 2% | not built (the top bench) | | |

The model rows compare the Verilog-A model fitted at each corner with the extracted core (model_agreement) or run the calibration on that model (cal_time, cal_error). The rtl rows come from the RTL in Icarus and the flow rows from the routed netlist in OpenSTA.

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

## Trim logic

rtl/lucai_trim.sv is the power-up search. After the reset is released it raises osc_en and waits 48 reference cycles, of which the first two are the reset synchroniser's, so that the bias and the amplitude have settled even when REF starts late. It then runs five steps from the MSB. Each step sets its bit, waits 3 cycles for the frequency and the swing to settle, and counts CLK_OUT over 64 reference cycles. The counter runs on CLK_OUT, gated by a window that a two-flop synchroniser brings over from the reference domain, and the reference domain reads the count one cycle after the window closes, when it has stopped. A bit is kept when the count exceeds 192, that is when the oscillator runs above 600 MHz. The two codes that bound 600 MHz have both been counted by the end, and the one whose count is nearer 192 is chosen. Code 0 is the exception, since it is never counted, so code 1 is chosen there only when its count is within 3 of 192. done rises 388 reference cycles (15.52 us) after the release. The code is held from done until the next reset, so the 2% is reached at the supply and temperature of the trim. After that the frequency moves with temperature and supply, and only a new trim, started by a reset, brings it back.

| Port | Direction | Description |
|---|---|---|
| clk_ref | in | 25 MHz reference |
| rst_n | in | power-on reset, active low, released after the bias has settled |
| clk_div | in | CLK_OUT of lucai, the oscillator divided by 8 |
| osc_en | out | EN of lucai, high from the third reference edge after the release |
| code[4:0] | out | CODE4 to CODE0 of lucai |
| done | out | high once the code is final |

The count is read in the reference cycle after the window closes, so the counter must have stopped within it. With the routed delays this holds when every code that the search tries runs above about 480 MHz, and at the corner crossings every such code runs above 500 MHz.

benches/rtl_bench.sv checks the logic in Icarus around a model of the divided clock whose frequency follows the bank's weights from 800 to 500 MHz. It places 600 MHz at every code and between codes, outside the range at both ends, at exactly 192 and 193 counts for the MSB and the LSB decision, on a frequency that still settles with a 40 ns time constant when the first window opens, with REF starting 10 us late and with a reset in the third window. It checks every step's code against its own count of the window, the final pick, the time of done and that code and done hold afterwards (164 searches). benches/rtl_reset.sv asserts the reset before the clocks start, inside a window, as a 6 ns pulse and after done, with clk_div running and stopped, and counts unknown outputs over 2085 samples. Both print 0 in the sign-off run above. The planted logic fault (tests/faults/trim_keep_at_target.patch, a bit kept at exactly 192 counts) is caught by rtl_bench with 25 failures in that run.

`make flow` runs the trim logic through the kit's stock OpenROAD flow on sky130hd (lucai/flow.py with flow/config.mk, about 2.3 CPU minutes), repairing against the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty. The kit has no 105 C view of the cells, so the 100 C one stands for the hot end. OpenSTA then times the routed netlist over its SPEF at each corner on its own with a 5% derate. The divided clock is constrained at 6 ns, because code 0 runs at most 830 MHz over the corner crossings (104 MHz divided). The window into the divided clock's domain and the count back are bounded by max delays of 2 and 6 ns, which together leave the 8 ns that the 500 MHz bound above allows, and their hold checks are false paths. The reset is false-pathed into the divided clock's domain, since that clock is stopped while the reset is released.

## Model

model/lucai_model.va is the Verilog-A model of the running core as the pair sees it: for each of YP and YN an Ls-Rs branch in parallel with Cp and Rp, and a tanh conductance across YP and YN in place of the pair. OpenVAF compiles it in `make all`. The model bench (lucai/model.py) fits it at each corner to the extracted core, compares it with the core's transient at codes 0, 16 and 31, and runs the calibration with lucai_trim in d_cosim. The Behavioural model note gives the method and the figures.

| Corner | f transistors, code 0 / 16 / 31 | f model | model_agreement | Code picked, REF on time / 10 us late | cal_error |
|---|---|---|---|---|---|
| tt | 798.6 / 594.7 / 487.4 MHz | 780.7 / 589.1 / 486.7 MHz | 2.25% | 15 / 14 | 0.88% |
| ss_hot | 732.5 / 564.9 / 471.1 MHz | 718.6 / 561.3 / 471.2 MHz | 1.90% | 11 / 11 | 0.02% |
| ss_cold | 710.0 / 539.4 / 445.7 MHz | 702.0 / 541.2 / 450.1 MHz | 1.14% | 9 / 9 | 0.13% |
| ff_cold | 785.0 / 593.7 / 490.6 MHz | 779.6 / 597.6 / 496.9 MHz | 1.28% | 16 / 15 | 0.74% |
| ff_hot | 783.6 / 570.8 / 463.8 MHz | 764.4 / 563.4 / 461.1 MHz | 2.46% | 12 / 12 | 0.15% |

The model runs below the transistors at code 0 at every corner, by up to 2.46% at ff_hot. The model takes the pair's capacitance from AC at a small signal, and in scratch decks at tt the pair added about 9 fF less at the running swing, which accounts for about 2% of the gap. The planted circuit fault (tests/faults/level_reference.patch, the amplitude control's reference drawn twice too wide) sets about 1.8 times the swing, and the model bench catches it because the transistors then part from the model fitted to them: in the sign-off run above model_agreement read 2.11 to 5.04% on the patched circuit and missed 3% at four of the five corners, the most at ff_cold.

## Layout

layout/lucai_layout.py draws the core in Magic in about 2 seconds: both halves mirrored, the two Rf side by side at the centre line with their dummy, M2 in its deep n-well, the pair interdigitated with dummies, and the four banks and the fixed arrays as unit-MIM arrays with dummy rings.
`signoff run signoff/lucai_core.toml` (06:00 UTC on 2026-12-25, working tree) passes DRC (Magic and KLayout), LVS and extraction for all five drawn cells (core 28,284 um2). Its one row, q_rf_extracted (Q at Y with Rf, code 16, pair off), runs on the drawn core alone with its bias from copies of the bias cell's output diodes (benches/rfq_core.sp) and is at least 1.10 (ff_hot), and its planted layout fault is caught. Its last line was SIGNOFF PASS.
`make extracted` takes Magic's extraction from `signoff extract` and merges each transistor's fingers into one device (layout/merge_fingers.py and the speed note), and signoff/lucai.toml simulates that netlist for every bench, so every row above runs on the extracted core with the undrawn blocks (bias, amplitude control, buffer, divider) from their schematics.

The extracted wiring capacitors sum to about 48 fF on each X node, 39 and 40 fF on YP and YN and 6.6 fF on each G node. G matters most, because Rf and the capacitance at G set the inductance: the first drawing carried 24.6 fF there and ran 34% slow at code 0. The fixed MIM arrays are six units on each X node and none on Y, where the wiring and the devices carry the capacitance. The layout failure notes give each step.
The schematic core lacks the drawn wiring, so it runs far faster than the extracted one and the bank weights, set for the drawn load, do not fit it. The rows are signed off on the extracted core, for which the sizes were set, and no schematic-core run of this circuit was made.

![Layout of the core](doc/plots/lucai_core_layout.png)

The picture is drawn by layout/snapshot.py in KLayout (`make plots`).

## Tools

The project needs the tools of the chip machine: ngspice 45 with d_cosim, xschem, Magic, KLayout, Icarus Verilog 13, OpenVAF, Yosys, OpenROAD with OpenSTA and the OpenROAD flow scripts in $FLOW_HOME, the sky130A kit under $PDK_ROOT, Python 3, and `signoff`, the sign-off command installed on the machine.
NumPy and pytest come from PyPI into a virtual environment under build/ (`make venv`).
signoff is the project's sign-off, and only a run whose last line is SIGNOFF PASS is signed off.
`signoff run signoff/lucai.toml` runs every bench at every corner of the locked rows and compares the project's copy of the lock.

## Use

| Command | What it does |
|---|---|
| `make` | netlists every leaf cell from xschem/ into build/xschem/, draws the core into build/layout/, extracts it into build/extracted/, compiles the model and builds the virtual environment |
| `make sim` | runs the whole circuit's trim search at typical in one transient (the trim bench), one line a step; about 4 minutes |
| `make extracted` | the core's extraction with merged fingers, which signoff/lucai.toml simulates |
| `make model` | compiles the Verilog-A model into build/model/lucai_model.osdi (part of `make`) |
| `make flow` | the trim logic through the stock OpenROAD flow on sky130hd into build/flow, with its slack at the slow and fast corners |
| `make test` | runs the measurement and netlist tests in tests/ in the virtual environment |
| `make signoff` | the whole sign-off of signoff/lucai.toml |
| `signoff sim signoff/lucai.toml BENCH --corner C` | one bench at one corner (tt, ss_hot, ss_cold, ff_cold, ff_hot), while working |

`.ci/run` is what CI runs: it builds from source, runs `signoff run` on each configuration in signoff/, prints signoff/pending and runs `make test`.

## CPU time

`.ci/run` in a fresh clone of commit bd0a49d with an empty HOME (`CI=true`) took 20.2 minutes on 8 cores and 125.5 CPU minutes (user time of the whole script, 3.5 more of system time) from 14:45 to 15:05 UTC on 2026-12-25. Its sign-off of signoff/lucai.toml ended SIGNOFF OPEN, with every failed item in signoff/pending, signoff/lucai_core.toml ended SIGNOFF PASS and `make test` passed 219 tests. The same benches took 113.6 CPU minutes in the fresh-clone run of abd632e (06:10 to 06:28 UTC) and 101.0 in that of 2980031 (06:58 to 07:14 UTC), so the time of one run on this host spreads by about a quarter.
The table gives the minutes of each bench's runs in the run of bd0a49d, summed over corners and samples (wall time of each single-thread run, first to last file of its run folder, which the busy host inflates a little).

| Bench | Runs | Minutes |
|---|---|---|
| margin | 45 | 43.4 |
| buffer | 5 | 12.4 |
| tune | 5 | 11.4 |
| stability | 5 | 9.0 |
| planted level fault (model bench at five corners) | 5 | 8.4 |
| model | 5 | 7.9 |
| bias | 5 | 6.8 |
| planted start-up fault (bias bench at five corners) | 5 | 6.1 |
| startup | 5 | 6.0 |
| trim | 1 | 4.9 |
| pn | 5 | 4.8 |
| power | 1 | 4.0 |
| flow | 1 | 2.1 |
| rfq | 5 | 0.7 |
| rtl, and the planted logic fault | 2 | under 0.1 |
| lucai_core: DRC, LVS, extraction, rfq on the extracted core, layout fault | 5 | 0.3 (its checks' own time) |

The benches that read Y leave the divider out of their fixtures (the speed note, "The divider in the benches that read Y"). The planted bank fault (tests/faults/bank_weight.patch) needs a new layout and the tune bench at five corners, about 12 CPU minutes, and runs only with `signoff run --release`.
The transistor benches were to fit 95 CPU minutes at five corners, and the model, the logic, the flow and the faults 30, so that the top bench at five corners (about 75) fits in the 200 CPU minutes that a 2-core machine has in CI's 120 minutes. In this run the transistor benches took 103.4 minutes by the table and the model, logic, flow and faults 24.6, against 92.8 and 22.6 in the run of abd632e, so the transistor benches overran their share in this run, and the split stands in signoff/pending until the top bench is built. On a 2-core machine the 125.5 CPU minutes of this run come to about 65 minutes; that was estimated, not run.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: lucai_bias, lucai_half, lucai_pair, lucai_level, lucai_bank (Y), lucai_bankx (X), lucai_buffer, lucai_div8 |
| spice/ | lucai_core and lucai, hand-written SPICE above the leaf cells |
| rtl/ | lucai_trim, the trim logic in SystemVerilog |
| model/ | lucai_model, the Verilog-A model at Y |
| flow/ | the OpenROAD flow's configuration, constraints and timing script for the trim logic |
| benches/ | plain ngspice decks and their shared fixtures, and the trim logic's Icarus benches |
| lucai/ | measurements that the benches' post scripts run, the trim search on transistors, the model bench with its calibration, and the scripts of the rtl and flow benches |
| layout/ | the Python script that draws the core in Magic, and the planted layout fault |
| tests/ | pytest tests of the measurement code, and the planted circuit and logic faults in tests/faults/ |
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
