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

Every figure below comes from the schematic, since no block is drawn yet.
The slow corners (ss_hot, ss_cold) do not oscillate yet, and at ff_cold the oscillator does not start from EN at code 31, so every row that runs there is open.
signoff/pending lists each open row with its reason, and the last lines of `signoff run` say whether the whole is signed off.

| Row | Limit | Worst figure | Corner | From | Run |
|---|---|---|---|---|---|
| tune_code0 | > 660 MHz | no oscillation (877 MHz at tt, 996 MHz at ff_cold) | ss_hot, ss_cold | schematic | tune bench |
| tune_code31 | < 540 MHz | no oscillation; 570 MHz at ff_cold (494 MHz at tt) | ss_hot, ss_cold, ff_cold | schematic | tune bench |
| tune_step | ≤ 3% | no oscillation; 2.69% at tt, 2.65% at ff_cold | ss_hot, ss_cold | schematic | tune bench |
| startup_code0 | ≤ 200 ns | no oscillation; still growing after 350 ns at ff_cold; 38 ns at tt | ss_hot, ss_cold, ff_cold | schematic | startup bench |
| startup_code31 | ≤ 200 ns | no oscillation; 88 ns at tt | ss_hot, ss_cold, ff_cold | schematic | startup bench |
| margin_gm_code0, margin_gm_code31 | ≥ 1.5, 40 samples | no oscillation in any sample (1.61 and 1.31 at tt, no mismatch) | ss_hot | schematic | margin bench |
| margin_f_code0, margin_f_code31 | > 660 and < 540 MHz, 40 samples | no oscillation in any sample | ss_hot | schematic | margin bench |
| buffer_swing | ≥ 90% | no input at the slow corners; 104% at tt | ss_hot, ss_cold, ff_cold | schematic | buffer bench |
| buffer_duty | 45 to 55% | no input at the slow corners; 49.6% at tt | ss_hot, ss_cold, ff_cold | schematic | buffer bench |
| power | ≤ 5.2 mW | 2.18 mW (1.21 mA) | tt | schematic | power bench |
| main_typical | ≤ 2% | 0.21% (code 18, 598.8 MHz) | tt | schematic | trim bench |
| bias_startup | ≤ 2 us | 0.28 us | ss_hot, 1 us ramp | schematic | bias bench |
| cm_stability | ≥ 20 dB | no oscillation to kick; 52.8 dB at tt | ss_hot, ss_cold, ff_cold | schematic | stability bench |
| cal_time, cal_error, model_agreement | 16 us, 2%, 3% | not built | | model | |
| main_every_corner | ≤ 2% | not built | | transistors | |
| rtl_bench, rtl_reset, flow_setup, flow_hold, flow_violations | | not built | | | |
| phase_noise (stretch) | ≤ -95 dBc/Hz | -87.1 dBc/Hz at tt | tt | schematic, Leeson estimate from .noise | pn bench |
| rf_q_gain (project row) | ≥ 1 | no resonance found at ss_hot; 2.20 at tt (Q 2.32 with Rf, 1.06 with Rf shorted; L 138 and 91 nH), 2.25 at ss_cold, 2.11 at ff_cold | ss_hot | schematic | rfq bench |
| g_res_code0, g_res_code31 (project rows) | > 0 mS | not measured where the transient does not oscillate; 0.69 and 0.85 mS at tt | ss_hot, ss_cold, ff_cold | schematic | margin bench |

Every figure comes from one whole `signoff run signoff/lucai.toml` of these sources in a fresh clone, as `.ci/run` runs it. On 8 cores the spec check took 42 minutes and the whole of `.ci/run` about 45; the margin bench's 40 samples and the trim bench's five sequential whole-circuit runs (about 14 minutes) take most of it, so a 2-core machine needs about three times as long.
The phase-noise estimate takes the tank's noise from .noise with the pair off, adds 2kTγgm_p for the pair with γ = 1, and applies Leeson's law with the resonator's Q and the transient amplitude, since ngspice has no periodic noise analysis and its devices are silent in transient.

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
