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

RESULTS_TABLE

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

CPU_TABLE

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
