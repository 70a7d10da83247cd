# Simulation speed of the whole circuit

The trim bench simulates the whole circuit in transistors (bias, resonator core with its amplitude control, buffer, clkbuf_4 and divider) in the fixture that the power, trim and phase-noise benches share. That transient is the most expensive run of the project, so its tolerance and largest time step were chosen from the runs below. Every figure here comes from the schematic netlists that xschem writes, with the kit's combined models at tt, on one thread.

## Accuracy against cost

We ran code 18 (b1 = 1, b4 = 1) with EN at 1.6 us and RST_N at 1.7 us, 2.6 us in all with a 20 ps print step, and saved CLK_OUT alone. The frequency is eight times that of 40 CLK_OUT periods from the first rising edge after 2.0 us, which ends near 2.59 us. CPU time is ngspice's transient analysis time from `rusage`. The header and cell netlist were those that `signoff sim signoff/lucai.toml trim --corner tt` wrote, so the circuit is the one the trim bench simulates. The control part of the deck was:

```
.param ten=1.6u trst=1.7u b0=0 b1=1 b2=0 b3=0 b4=1
.control
set num_threads=1
option reltol=1e-3
save v(clk_out)
tran 20p 2.6u 0 50p
meas tran first when v(clk_out)=0.9 rise=1 from=2.0u
meas tran last when v(clk_out)=0.9 rise=41 from=2.0u
let f_mhz = 8 * 40 / (last - first) / 1e6
echo "f_mhz = $&f_mhz"
rusage all
.endc
```

| Run | reltol | Largest step | Time points | CPU s | CPU s per us | Frequency | Shift |
|---|---|---|---|---|---|---|---|
| reference | 1e-4 | 10 ps | 265370 | 669 | 257 | 545.649 MHz | |
| | 1e-4 | 50 ps | 97490 | 307 | 118 | 545.154 MHz | -0.09% |
| project setting | 1e-3 | 50 ps | 55111 | 180 | 69 | 544.456 MHz | -0.22% |
| | 1e-3 | 80 ps | 38263 | 132 | 51 | 543.019 MHz | -0.48% |

The project's setting (reltol=1e-3 in the configuration's spice options, 50 ps in the decks) reads 0.22% low against the reference, inside the 0.3% we allow, at a quarter of the reference's cost. An 80 ps step reads 0.48% low and is not used. Every error figure of a trim at the project's setting therefore carries a bias of about -0.2%.

The host had five to fourteen other single-thread simulations running beside these runs on its eight cores, so the CPU figures are those of a loaded machine.

## Trim bench timeline

The search tries the five bits from the MSB, one step each, and a sixth step measures the bound that the final choice still lacks. Each step counts eight CLK_OUT periods in a window of 160 ns, which holds them down to 480 MHz even when the first edge comes a whole period late.

| Event | Time |
|---|---|
| EN rises | 1.6 us |
| RST_N rises | 1.7 us |
| Window of step 0 (code 16) | 1.79 to 1.95 us |
| Window of step k | 60 ns after the code change at 1.95 + 0.22 (k - 1) us, 160 ns long |
| End of the transient | 3.05 us |

After a code change the frequency is at its new value from the second CLK_OUT period on, so a 60 ns settle is enough. After EN it keeps rising for several hundred nanoseconds. At code 18 it is 538 MHz over the first CLK_OUT period after reset, 543.9 MHz over eight periods from 2.0 us and 544.7 MHz from 2.4 us, so eight periods from 1.79 us read 0.5% below the settled figure. Step 0 decides the MSB, which can go wrong only when code 16 runs less than about 0.5% above 600 MHz.

At this timeline `make sim` took 211 and 250 CPU s (3.5 and 4.2 minutes) in two runs on the loaded host. Half of that is spent before EN, where the 50 ps largest step holds as well. The first timeline, with 0.4 us steps and ten periods a window, simulated 4.0 us and took 336 CPU s and 5.6 minutes, which is why the windows were shortened.

## Extracted core

Magic writes every finger of a drawn transistor as a device of its own, so the extracted core holds 283 transistors against about 40 in the schematic core, and the tune bench at tt took 5.9 CPU minutes against 3.0 on the schematic. layout/merge_fingers.py joins fingers in parallel (same gate, body, model, length and finger width, drain and source either way round) into one device with nf fingers, summing each junction's area and perimeter on its own net, and keeps every capacitor. `make extracted` runs it on the output of `signoff extract`, and signoff/lucai.toml simulates the merged netlist. On an earlier drawing of the core (scratch runs of this session) the tune bench at tt then took 3.3 CPU minutes and gave 508.05, 403.33 and 343.42 MHz at codes 0, 16 and 31 against 508.34, 403.37 and 343.54 MHz with every finger apart, and a largest step of 2.14% against 2.16%.

## The divider in the benches that read Y

The tune, startup, stability, margin, phase-noise and rfq benches read Y. Their fixtures (benches/fixture_core.spice and benches/fixture_hold.spice) used to carry the divider behind the buffer, which does not load Y. A scratch run of the margin deck at ss_hot on the extracted core (the run folder of `signoff sim signoff/lucai.toml margin --corner ss_hot --samples 0`, with run.sp edited and ngspice run by hand on one thread, on the host loaded with a CI run, 17:20 UTC on 2026-12-24) gave:

| Deck | CPU s | f code 0 | f code 31 | gm_p/G_res code 0 | code 31 | f against AC, code 0 |
|---|---|---|---|---|---|---|
| as the benches were | 99.6 | 691.046 MHz | 417.615 MHz | 2.9303 | 2.3363 | +1.708% |
| divider left out | 59.2 | 691.047 MHz | 417.616 MHz | 2.9316 | 2.3363 | +1.720% |
| buffer and divider left out | 56.4 | 711.193 MHz | 424.299 MHz | 3.1691 | 2.4616 | +1.506% |
| as the benches were, 100 ps largest step | 63.4 | 684.534 MHz | 416.170 MHz | 2.9301 | 2.3360 | +0.754% |

The same deck stopped at 1.2 us, before EN, took 70.4 CPU s with the divider and 38.3 without: the flops, clocked by a CK that sits near mid-rail while the core is off, cost Newton iterations at every 50 ps step of the bias's settling. The buffer loads Y by about 3% in frequency and stays; a 100 ps step moves code 0 by -0.9% and is not used. So these fixtures leave the divider out and load CK with its first flop's CLK pin, 1.79 fF in the kit's Liberty at tt. The buffer, power and trim benches keep the divider. The tune bench at tt without the divider (`signoff sim signoff/lucai.toml tune --corner tt`, 17:24 UTC) gave 765.53, 578.95 and 478.06 MHz at codes 0, 16 and 31 against 765.6, 578.9 and 478.1 MHz with it (whole run of 15:41 UTC), in 141 CPU s on the loaded host.
