# LUCAI

LUCAI is a 600 MHz clock oscillator for one tile of a machine-learning accelerator on SKY130, trimmed at power-up to within 2% of 600 MHz without an inductor.
The resonator is a differential gyrator-C active inductor built from two grounded halves in nfet_01v8_lvt.
In each half a res_high_po feedback resistor Rf runs from the gate of the transconductor M1 to the resonator node X, which raises the inductance and cuts its loss at the same current.
A 5-bit cap_mim_m3_1 bank sits on each of the four resonator nodes, a cross-coupled pair with an EN-switched tail sustains the oscillation, and a self-biased AC-coupled buffer drives a divide-by-8 of kit flops.
The bias is a beta multiplier whose resistor is a MIM switched at the 25 MHz reference, so REF must run whenever the oscillator runs.

```
 REF ──> lucai_bias ── PB, NB ──┬─────────────────┐                    EN
         (beta multiplier,      │                 │                     │
          switched MIM,     lucai_half        lucai_half                │
          start-up)          X+    Y+          Y-    X-                 │
                             │     │           │     │                  │
                        bank─┤     ├─bank  bank┤     ├─bank   (CODE0..4 to all four)
                             ├─────┼─ lucai_pair (tail, EN, PT) ─┼──────┤
                             │                                   │
                             └────────── lucai_buffer ───────────┘
                                             │ CK ──> clkbuf_4 ──> CK_OUT (600 MHz)
                                         lucai_div8 ──> CLK_OUT (f/8)
```

## Results

Every figure below comes from the schematic (no block is drawn yet) and was printed by `signoff sim signoff/lucai.toml BENCH --corner C` on the sources of this commit, unless the run column says otherwise.
The slow corners (ss_hot, ss_cold) do not oscillate yet, so every row that runs there is open.
signoff/pending lists each open row with its reason.

| Row | Limit | Worst figure | Corner | From | Run |
|---|---|---|---|---|---|
| tune_code0 | > 660 MHz | 877 MHz (tt), 996 MHz (ff_cold); no oscillation at ss_hot, ss_cold | ss_hot, ss_cold | schematic | tune bench, four corners |
| tune_code31 | < 540 MHz | 570 MHz | ff_cold | schematic | tune bench (494 MHz at tt) |
| tune_step | ≤ 3% | 2.69% (tt), 2.65% (ff_cold) | tt | schematic | tune bench |
| startup_code0 | ≤ 200 ns | 38 ns at tt | tt only | schematic | startup bench at tt |
| startup_code31 | ≤ 200 ns | 88 ns at tt | tt only | schematic | startup bench at tt |
| margin_* | gm ≥ 1.5 G_res, f straddles 540..660 MHz, 40 samples | no oscillation at ss_hot | ss_hot | schematic | not met |
| buffer_swing | ≥ 90% | 104% at tt | tt only | schematic | buffer bench at tt |
| buffer_duty | 45 to 55% | 49.6% at tt | tt only | schematic | buffer bench at tt |
| power | ≤ 5.2 mW | 2.19 mW (1.22 mA) | tt | schematic | power bench |
| main_typical | ≤ 2% | see the trim run below | tt | schematic | trim bench |
| bias_startup | ≤ 2 us | 0.28 us | ss_hot, 1 us ramp | schematic | bias bench, four corners |
| cm_stability | ≥ 20 dB | 52.8 dB at tt | tt only | schematic | stability bench at tt |
| cal_time, cal_error, model_agreement | | not built | | model | |
| main_every_corner | ≤ 2% | not built | | transistors | |
| rtl_*, flow_* | | not built | | | |
| phase_noise (stretch) | ≤ -95 dBc/Hz | see the margin and pn benches | | schematic, .noise estimate | |

The tuning curve at tt and ff_cold is in doc/plots/tuning.png, drawn by scripts/plot_tuning.py from the tune runs.

## Tools

The project needs the tools of the chip machine: ngspice 45, xschem, the sky130A kit under $PDK_ROOT, Python 3 with NumPy, and `signoff`, the sign-off command installed on the machine.
signoff is the project's sign-off, and only a run whose last line is SIGNOFF PASS is signed off.
`signoff run signoff/lucai.toml` runs every bench at every corner of the locked rows and compares the project's copy of the lock.

## Use

On a fresh machine two commands do all the set-up.

| Command | What it does |
|---|---|
| `make sim` | netlists the schematics and runs the whole circuit's trim search at typical (the trim bench), printing its figures |
| `make test` | installs pytest and NumPy from PyPI and runs the measurement tests in tests/ |

`make` alone netlists every leaf cell from xschem/ into build/xschem/.
`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: lucai_bias, lucai_half, lucai_pair, lucai_bank, lucai_buffer, lucai_div8 |
| spice/ | lucai_core and lucai, hand-written SPICE above the leaf cells |
| benches/ | plain ngspice decks and their shared fixtures |
| lucai/ | measurements that the benches' post scripts run, and the trim search |
| tests/ | pytest tests of the measurement code |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, failures and plots |

## Ports of lucai

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.6 to 1.95 V |
| REF | in | 25 MHz reference, which must run whenever EN is high |
| EN | in | enables the pair and M3 of both halves |
| RST_N | in | resets the divider |
| CODE0..CODE4 | in | tuning code, CODE4 the MSB; a higher code gives a lower frequency |
| CLK_OUT | out | f/8 for the trim counter |
| CK_OUT | out | the 600 MHz clock for the tile, through a clkbuf_4; the benches load it with four clkbuf_8 inputs and 30 fF |
