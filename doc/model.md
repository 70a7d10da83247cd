# Behavioural model

The model stands for the running core as the pair sees it, at Y. Each of YP and YN has an Ls-Rs branch to ground in parallel with Cp and Rp, and a tanh conductance across YP and YN takes the place of the pair. It is written in Verilog-A (model/lucai_model.va, module lucai_model) and compiled by OpenVAF into build/model/lucai_model.osdi by `make all`, and signoff loads it through the configuration's `[spice] osdi` entry.

| Port | Direction | Use |
|---|---|---|
| yp, yn | inout | resonator nodes Y+ and Y- |
| b0..b4 | input | code bits at 0 or 1 V, code = b0 + 2 b1 + 4 b2 + 8 b3 + 16 b4 |

OpenVAF has no array parameters, so every element is a cubic in the code, with four coefficients of its own (ls0 to ls3 and so on).

| Element | Coefficients | Meaning |
|---|---|---|
| Ls | ls0..ls3 | series inductance of each node's branch (H) |
| Rs | rs0..rs3 | series loss of that branch (ohm) |
| Cp | cp0..cp3 | capacitance of each node, the pair's included (F) |
| Gp | gp0..gp3 | parallel conductance 1/Rp of each node (S) |
| ipk | ipk0..ipk3 | current at which the pair saturates (A) |
| vsat | vsat0..vsat3 | differential voltage scale of the tanh (V) |

Rp is held as a conductance because the fitted Gp crosses zero within the code range at most corners. A negative Gp only means that the Ls-Rs branch alone slightly overstates the loss, and the node's net loss stays positive at every code.

## Characterisation

The model bench (`build/venv/bin/python -m lucai.model`, bench `model`) fits the model at the corner it runs at, from the extracted core with the bias, amplitude control and buffer on their schematics:

- The core runs in transient from EN at 1.3 us, at code 0, then 16 and 31, each for at least 130 ns. The frequency, swing, common-mode level and settled TG are read over the last 60 ns of each segment, and the bench stops if the swing still moves by 1% there.
- PB, NB and the supply are held at their averages, the amplitude control keeps running with TG held by a 1 ohm source, and the pair-off differential impedance at Y is swept from 250 MHz to 1.5 GHz at every code.
- Each code's node admittance (twice the inverse of the differential impedance) is fitted to Ls, Rs, Cp and Gp between 0.85 and 1.15 times its own zero phase.
- With the pair on at the settled TG of codes 0, 16 and 31, the imaginary part of the change in node admittance at the running frequency gives the pair's small-signal capacitance, which is added to Cp.
- The pair alone (its schematic, since the extraction holds capacitance only) is swept in DC from -0.4 to 0.4 V across YP and YN about the running common-mode level, at the settled TG of each code, and half the difference of its drain currents is fitted to ipk tanh(v / vsat) up to 0.3 V.
- Ls, Rs, Cp and Gp are fitted as cubics over the 32 codes, and ipk and vsat as quadratics through codes 0, 16 and 31. The bench writes lucai_fit.spice in its run folder, a subcircuit `lucai_fit yp yn b0 b1 b2 b3 b4` around one instance of the model with these coefficients.
- The model runs alone at codes 0, 16 and 31 for 400 ns from a 2 fC kick into YP. Its frequency and swing are read from 200 ns on, and the bench stops if the swing of the second half of that window differs from the first by 1%.

agree_pct is the worst of 100 |f_model / f_transistors - 1| over codes 0, 16 and 31. The bench also prints the fit's worst relative residual (fit_error_pct), the frequency shift that the cubics cause at the worst code (poly_error_pct), the tanh fit's worst error as a share of ipk, and the fitted elements at codes 0, 16 and 31 with the node's loss and Q at its zero phase and the pair's small-signal gain over that loss.

## Calibration

The bench then runs the calibration on the fitted model, in lucai/calibrate.py. lucai_trim is compiled by Icarus into the run folder and runs in ngspice's d_cosim. A 20 uA, 1 ns current pulse into YP starts the model. OpenVAF models are continuous in time, so an XSPICE adc_bridge with equal thresholds compares YP with YN and a d_fdiv divides by 8 into clk_div. REF is a 25 MHz pulse, and the reset goes high, low and high again, because Icarus starts every input at 0 and needs an edge. The code bits return to the model through a dac_bridge at 0 and 1 V. Bridges and d_cosim have 10 ps delays in place of the 1 ns defaults.

Two cases run, one with REF from the start and one with REF starting 10 us after the reset is released. cal_time is the time from the later of the release and the first REF edge to DONE, and cal_error is the distance from 600 MHz of the model's frequency counted over 600 cycles from 0.2 us after DONE. The bench prints the worst of both cases and each case's code and frequency.

When ngspice rejects a time step that Icarus has already run past, d_cosim's shim logs a time reversal and holds Icarus until the circuit catches up, so the logic's events come that much early. The bench counts these and fails on any longer than 10 ps or on any other error in the log. In the sign-off run they came at tt with REF late (two, at most 3.9 ps) and at ff_cold with REF on time (one, 1.1 ps), against a 40 ns reference period and a 13 ns divided clock.

## Results

The figures below come from `signoff sim signoff/lucai.toml model -j 2` at the five corners, on the circuit committed with this note, and the whole sign-off run of 05:40 to 06:00 UTC on 2026-12-25 gave the same. The characterisation took about 63 CPU seconds a corner and the two calibrations about 30 more.

| Corner | f transistors, code 0 / 16 / 31 (MHz) | f model (MHz) | pair-on AC zero phase (MHz) | agree_pct |
|---|---|---|---|---|
| tt | 798.6 / 594.7 / 487.4 | 780.7 / 589.1 / 486.7 | 784.2 / 591.1 / 487.9 | 2.25 |
| ss_hot | 732.5 / 564.9 / 471.1 | 718.6 / 561.3 / 471.2 | 721.4 / 562.7 / 472.7 | 1.90 |
| ss_cold | 710.0 / 539.4 / 445.7 | 702.0 / 541.2 / 450.1 | 704.7 / 542.4 / 451.4 | 1.14 |
| ff_cold | 785.0 / 593.7 / 490.6 | 779.6 / 597.6 / 496.9 | 782.9 / 598.9 / 498.3 | 1.28 |
| ff_hot | 783.6 / 570.8 / 463.8 | 764.4 / 563.4 / 461.1 | 769.3 / 566.5 / 462.6 | 2.46 |

| Corner | Ls (nH) | Rs (ohm) | Cp (fF) | Gp (uS) | ipk (uA) | vsat (mV) | swing, model / transistors (mV a side) |
|---|---|---|---|---|---|---|---|
| tt, code 0 | 148.3 | 333.9 | 230.9 | 178 | 45.0 | 102.8 | 53.8 / 63.5 |
| tt, code 31 | 176.0 | 290.0 | 470.0 | -49 | 48.3 | 103.4 | 57.8 / 63.3 |
| ff_hot, code 0 | 165.2 | 347.5 | 219.1 | 538 | 88.8 | 142.8 | 73.2 / 81.2 |
| ff_hot, code 31 | 178.2 | 292.8 | 504.0 | 260 | 99.2 | 145.1 | 76.3 / 81.0 |

The model settles at every corner and code (drift under 0.001%).

The calibration, from that sign-off run:

| Corner | Code, REF on time | f after trim | Code, REF 10 us late | f after trim | cal_time | cal_error |
|---|---|---|---|---|---|---|
| tt | 15 | 596.22 MHz | 14 | 605.26 MHz | 15.51 us | 0.88% |
| ss_hot | 11 | 600.12 MHz | 11 | 600.11 MHz | 15.51 us | 0.02% |
| ss_cold | 9 | 599.20 MHz | 9 | 599.20 MHz | 15.51 us | 0.13% |
| ff_cold | 16 | 595.85 MHz | 15 | 604.41 MHz | 15.51 us | 0.74% |
| ff_hot | 12 | 599.08 MHz | 12 | 599.08 MHz | 15.51 us | 0.15% |

With REF late the search starts from the first REF edge, 10 us after the reset, and ends 15.48 us later. At tt and ff_cold the two cases pick neighbouring codes on either side of 600 MHz. There the two bounding codes lie within one count of the same distance from 192, and a count can move by one with the phase of the window against the divided clock, so either pick is within the bound of half a step and one count.

## Where the model and the transistors part

At code 0 the transistors run 1.5 to 1.9% above the pair-on AC zero phase at tt, ss_hot and ff_hot, and the model runs 0.4 to 0.7% below it, so code 0 at ff_hot is the worst case. The model's share comes from the cubics, which cannot follow the bank's weights (X 2, 4, 7, 14, 28 units and Y 1, 2, 4, 7, 14, with the off switches' load), and from the tanh's harmonics:

- The cubics move the zero phase by up to 0.28 to 0.43% at the worst code. At tt the per-code fit with the pair's capacitance gives 783.9 MHz at code 0 against 784.2 MHz from AC, and the cubics 781.8 MHz.
- The model's transient runs 0.1 to 0.3% below its own small-signal zero phase.

The transistors' share is the pair's capacitance at its running swing. In scratch decks of the held-bias core at tt, code 0, YP and YN were driven by sinusoids of 1 mV and 63.5 mV a side at 798.6 MHz (the transient's frequency), and the fundamental of the source currents gave the node admittance. The pair's share of the capacitance fell from 11.3 fF at 1 mV to 1.9 fF at 63.5 mV, while the rest of Y moved by 0.7 fF. Against about 230 fF at Y, 9 fF is 2% of frequency, which is the gap. At 63.5 mV the pair-on conductance was -0.01 mS against -0.19 mS at 1 mV, so the swing that the amplitude control sets is where the pair just balances the loss, as it should be.

The model takes the pair's small-signal capacitance from AC, since the specification takes the model's parameters from AC benches. A capacitance taken at the running swing would close most of the code-0 gap, but it needs a transient of its own at each code and corner. It was tried only in the scratch decks above, not in the bench.

At ss_cold and ff_cold the gap changes sign at code 31, where the transistors run 1.0 to 1.3% below the model and 1.3 to 1.6% below the pair-on AC zero phase. The cause there was not examined.
