# LUCAI

LUCAI is a 600 MHz clock oscillator for one tile of a machine-learning accelerator on SKY130, trimmed at power-up to within 2% of 600 MHz without an inductor.
The resonator is a differential gyrator-C active inductor built from two grounded halves in nfet_01v8_lvt.
In each half a res_high_po feedback resistor Rf runs from the gate G of the transconductor M1 to the resonator node X, which raises the inductance and cuts its loss at the same current.
A cross-coupled pair on the Y nodes sustains the oscillation, and an amplitude control (lucai_level) sets the pair's tail so that the swing at Y stays near 40 to 60 mV a side, inside the gyrator's linear range.
A 5-bit bank of the common MIM unit sits on each of the four resonator nodes, with two units a bit on X and one on Y.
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

Every figure below comes from the schematic in ngspice with the kit's models. The core is drawn and passes DRC and LVS, but its extraction is not yet used by signoff/lucai.toml (see Layout below).
The figures come from the `signoff run signoff/lucai.toml` of `.ci/run` in a fresh clone of commit a2f1b19 at 06:04 UTC (its spec/table.md); the margin samples' worst figures, which signoff does not print while three samples give none, were read from the same samples' post logs of that run and of the run at 04:53 UTC, which agree. The last lines of `signoff run` say whether the whole is signed off, and signoff/pending lists every open item with its reason.

| Row | Limit | Worst figure | Corner | Bench |
|---|---|---|---|---|
| tune_code0 | > 660 MHz | 708.9 MHz | ss_hot | tune |
| tune_code31 | < 540 MHz | 453.4 MHz | ff_cold | tune |
| tune_step | at most 3% | 2.80% | ss_cold | tune |
| startup_code0, startup_code31 | at most 200 ns | 4.0 and 5.0 ns | ss_cold | startup |
| margin_gm_code0, margin_gm_code31 | at least 1.5, 40 samples | open: 1.81 and 1.32, and three samples stop oscillating after the start burst | ss_hot | margin |
| margin_f_code0, margin_f_code31 | > 660 and < 540 MHz, 40 samples | open: 678.5 and 391.2 MHz, three samples without a figure | ss_hot | margin |
| buffer_swing | at least 90% | 101.2% | ff_cold | buffer |
| buffer_duty | 45 to 55% | 48.96 to 50.05% | ff_cold | buffer |
| power | at most 5.2 mW | 3.06 mW (1.70 mA) | tt | power |
| main_typical | at most 2% | 0.72% (code 12) | tt | trim |
| bias_startup | at most 2 us | 1.04 us | ss_hot | bias |
| cm_stability | at least 20 dB | 26.3 dB | ss_hot | stability |
| level_stability | at most 150 ns | 14.1 ns | ff_cold | stability |
| ac_agree_code0, ac_agree_code31 (project rows) | within 2% | +1.50% and -1.48% | ss_hot, ff_cold | margin |
| g_res_code0, g_res_code31 (project rows) | > 0 mS | 0.710 and 0.860 mS | ss_cold, ff_cold | margin |
| rf_q_gain (project row) | at least 1 | open at ss_hot (no inductive range with Rf shorted); 2.22 at ff_cold | ff_cold | rfq |
| phase_noise (stretch) | at most -95 dBc/Hz | -70.7 dBc/Hz, Leeson estimate from .noise | ff_cold | pn |
| cal_time, cal_error, model_agreement, main_every_corner, rtl_*, flow_* | | not built | | |

The start-up figure is the time to the first peak above 90% of the settled swing. From the 0.5 mV kick the swing grows in a few nanoseconds, overshoots to four to seven times its settled value and settles within about 60 to 110 ns (doc/crossings.md).
The startup bench also prints the least V_DS - V_dsat over the settled swing: M4 0.14 V at ss_cold, M5 0.15 V at ss_hot, the tail 0.17 V at ff_cold and more elsewhere.
The amplitude control holds 37 to 60 mV a side at Y (37 mV at ff_cold, 41 at ss_cold, 47 at tt, 60 at ss_hot).
The crossings (ss at 1.95 V and -40 C, ff at 1.6 V and 105 C, tt at 1.6 and 1.95 V, and passives against transistors) are in doc/crossings.md; every row run there is met.

## Layout

layout/lucai_layout.py draws the core in Magic in about 2 seconds: both halves mirrored, the two Rf side by side at the centre line, M2 in its deep n-well, the pair interdigitated with dummies, and the four banks as unit-MIM arrays with dummy rings.
`signoff run signoff/lucai_core.toml` passes DRC (Magic and KLayout), LVS and extraction for all five drawn cells, and its planted layout fault is caught.
The extraction adds 113 to 122 fF of wiring to each resonator node, against the 5 fF the schematic estimated, and the margin bench on the extracted core runs at 464 MHz (ss_hot) to 518 MHz (ff_cold) at code 0 against 700 to 800 MHz on the schematic.
So lucai_core has no layout key in signoff/lucai.toml yet, and the rows that name the extracted core stay open until the fixed MIMs absorb the wiring and the floorplan shortens it.

![Layout of the core](doc/plots/lucai_core_layout.png)

## Tools

The project needs the tools of the chip machine: ngspice 45, xschem, Magic, KLayout, the sky130A kit under $PDK_ROOT, Python 3, and `signoff`, the sign-off command installed on the machine.
NumPy and pytest come from PyPI into a virtual environment under build/ (`make venv`).
signoff is the project's sign-off, and only a run whose last line is SIGNOFF PASS is signed off.
`signoff run signoff/lucai.toml` runs every bench at every corner of the locked rows and compares the project's copy of the lock.

## Use

| Command | What it does |
|---|---|
| `make` | netlists every leaf cell from xschem/ into build/xschem/ and builds the virtual environment |
| `make sim` | runs the whole circuit's trim search at typical in one transient (the trim bench), one line a step; about 4 minutes |
| `make test` | runs the measurement tests in tests/ in the virtual environment |
| `make signoff` | the whole sign-off of signoff/lucai.toml |
| `signoff sim signoff/lucai.toml BENCH --corner C` | one bench at one corner (tt, ss_hot, ss_cold, ff_cold), while working |

`.ci/run` is what CI runs: it builds from source, runs `signoff run` on each configuration in signoff/, prints signoff/pending and runs `make test`.

## CPU time

`.ci/run` in a fresh clone with an empty HOME took 30 minutes on 8 cores and 176 CPU minutes (user time of the whole script) at 05:30 UTC.
The table gives the minutes of single-thread ngspice runs per bench in that run, summed over corners and samples (wall time of each run, which the busy host inflates a little).

| Bench | Runs | Minutes |
|---|---|---|
| margin | 44 | 73.0 |
| tune | 4 | 19.6 |
| planted fault (tune at four corners) | 4 | 18.8 |
| stability | 4 | 16.1 |
| buffer | 4 | 13.5 |
| startup | 4 | 11.9 |
| pn | 4 | 7.2 |
| bias | 4 | 5.5 |
| trim | 1 | 4.3 |
| power | 1 | 3.2 |
| rfq | 4 | 1.0 |
| lucai_core: DRC, LVS, extraction, rfq on the extracted core, layout fault | 4 | 1.9 |

On a 2-core machine the same script should take about 90 to 100 minutes, inside CI's 120, with little room for the model, the top bench and the trim flow that are still to come.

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
