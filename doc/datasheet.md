# LUCAI datasheet

LUCAI is a 600 MHz clock source for one accelerator tile on SKY130.
It is trimmed at power-up by a 5-bit code and needs no inductor.
Every figure here comes from the whole `signoff run signoff/lucai.toml` of the working tree at 05:40 to 06:00 UTC on 2026-12-25, with the circuit, logic and model committed with this sheet, in ngspice with the kit's models, unless a line says otherwise. The core is simulated from its extraction (see Layout); the bias, amplitude control, buffer and divider are not drawn yet and run from their schematics.

## Operation

The supply ramps up with REF running, and the bias settles within about 1 us of the later of the end of the ramp and the first REF edge (bias bench, worst of four cases and five corners).
With EN low the pair is off, its tail gate TG rests on NB, and the resonator holds its operating point.
When EN rises the pair starts from TG = NB (24 tail units). The oscillation grows within a few nanoseconds at most corners, overshoots, and the amplitude control brings the swing at Y to 50 to 81 mV a side. At ff_cold the pair has almost no margin at the start tail, and the control raises TG first, so the swing takes up to 37 ns.
RST_N releases the divider, and the trim logic lucai_trim searches CODE0..CODE4 for the code whose divided clock is nearest 75 MHz against REF. It raises EN, waits 48 reference cycles, counts CLK_OUT over 64 reference cycles for each of the five bits from the MSB, picks the nearer of the two codes that bound 600 MHz and raises DONE 388 reference cycles (15.52 us) after its reset is released.
The code is held from DONE until the next reset, so the 2% is reached at the supply and temperature of the trim. After that the frequency moves with temperature and supply, and only a new trim, started by a reset, brings it back.

## Blocks

| Block | Contents |
|---|---|
| lucai_half | M1 (10/0.15 lvt) transconductor, M2 follower (16/0.15 lvt, own p-well, body at X), Rf (W 0.35, L 17 um, about 18 kohm) from G to X, level shift into G from M6 (3.2/1 pfet on PB) and RLS (L 68 um to VDD), less M8 (4/1 nfet on PB), which conducts only at the high supply, M4 (60/0.5 pfet on PB) into Y, M5 (144/1 nfet on NB) sink at X, M7 (24/0.5) returning half the tail into Y, six fixed MIM units on X and none on Y |
| lucai_pair | cross-coupled 21/0.15 lvt pair on Y, enable switch above a 24-unit tail (96/0.5) on TG, and a one-unit replica that sets PT |
| lucai_level | rectifying pair (4/0.5 lvt on YP and YN against 10/0.5 on their common mode, a ratio of 1.25) into a current-mode integrator on TG, its six mirror devices at 12/2, with a 7.5 kohm and 0.8 pF loop filter and two unit MIMs from TG to the enable inverter's output that take back part of the kick at enable; with EN low the detector is off and TG rests on NB |
| lucai_bankx, lucai_bank | 5-bit banks of the 1.85 um MIM unit, 2, 4, 7, 14 and 28 units on X and 1, 2, 4, 7 and 14 on Y, with nfet switches of 0.6 um a unit |
| lucai_bias | beta multiplier with a resistor of two 82-unit MIM plates switched at REF, long matched devices (mirrors L 8, W 16), level-sensitive start-up, NB diode of W/L 8 |
| lucai_buffer | AC-coupled self-biased lvt inverters on YP and YN, a weak latch and a driver into the divider and the clkbuf_4 |

## Figures

Worst over the five corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) unless a corner is named, from that run. Transistor figures run on the extracted core with the other blocks from their schematics. The model rows compare the Verilog-A model fitted at each corner with the extracted core, or run the calibration on that model, and the logic rows come from the RTL in Icarus and the routed netlist in OpenSTA.

| Figure | Value | Corner | Bench |
|---|---|---|---|
| Frequency at code 0, 16, 31 | 799, 594, 487 MHz | tt | tune |
| Frequency at code 0 | 710 MHz (lowest) | ss_cold | tune |
| Frequency at code 31 | 491 MHz (highest) | ff_cold | tune |
| Largest step between codes | 2.81% | ff_hot | tune |
| Swing at Y, a side | 49.6 to 81.2 mV | ff_cold to ff_hot | startup |
| Start-up to 90% of the swing | 36.6 ns | ff_cold, code 0 | startup |
| Recovery after a step from code 0 to 31 | 35.8 ns; 74.3 ns over 40 mismatch samples | ss_hot | margin |
| Transient against pair-on AC zero phase at Y | +1.86% / -1.48% | ff_hot code 0 / ff_cold code 31 | margin |
| Pair over loss at the start tail, 40 mismatch samples | 1.591 (code 0), 1.449 (code 31, below the 1.5 of the specification) | ss_hot | margin |
| Supply power, running at code 16 | 3.16 mW | tt | power |
| Trim on transistors | code 15, error 0.63% | tt | trim |
| Bias settling after supply and first REF edge | 0.96 us | ss_hot | bias |
| Buffer swing and duty cycle | 101.3%, 48.06% | ff_cold, ff_hot | buffer |
| Common-mode decay in 50 ns | 38.1 dB | ss_cold | stability |
| Amplitude loop settling after a 20% step | 16.2 ns | ss_cold | stability |
| Q gain of Rf at code 16 | 2.86 | ff_cold | rfq |
| Q at Y with Rf, code 16, pair off, core alone | 1.10 | ff_hot | rfq_core (`signoff run signoff/lucai_core.toml`, 03:34 UTC) |
| Phase noise at 1 MHz (Leeson estimate from .noise) | -70.3 to -79.2 dBc/Hz | five corners | pn |
| Model against transistors, codes 0, 16, 31 | 2.46% (model below, code 0) | ff_hot | model |
| Calibration on the model, from reset or first REF edge to DONE | 15.51 us | every corner | model |
| Error after calibration on the model | 0.88% (code 14, REF 10 us late) | tt | model |
| Trim logic, Icarus search bench and reset test | no failure, no unknown output | logic | rtl |
| Trim logic routed on sky130hd, worst setup and hold slack with a 5% derate | 0.244 ns (slow), 0.147 ns (fast), no routing violation | ss 1.60 V 100 C, ff 1.95 V -40 C | flow |

The idle current is high because the halves, the buffer's self-biased stages and the level shift stay on with EN low, so that the resonator keeps its operating point.
In mismatch the margin at code 31 is thin. One of the 40 samples at ss_hot falls to 1.449, because the halves put 29 mV between YP and YN and the cross-coupled pair doubles it at DC, which unbalances the pair's currents.
The bank units are weighted, not binary, because an off bit's floating switch node keeps a fixed load that takes a larger share of a small bit's weight; with binary units the drawn core stepped 3.88% at the carries.

## Trim logic

| Port | Direction | Description |
|---|---|---|
| clk_ref | in | 25 MHz reference |
| rst_n | in | power-on reset, active low; its release is synchronised to clk_ref |
| clk_div | in | CLK_OUT of lucai |
| osc_en | out | EN of lucai |
| code[4:0] | out | CODE4 to CODE0 of lucai |
| done | out | high once the code is final, 388 reference cycles after the release |

The counter runs on CLK_OUT through a window synchronised from REF and is read one reference cycle after the window closes. This needs every code that the search tries to run above about 480 MHz, and at every corner crossing those codes run above 500 MHz. Routed on sky130hd the logic holds 61 flops and 4,274 um2 of cells, fill and taps included (flow bench of the sign-off run).

## Model

The Verilog-A model (lucai_model) holds, for each of YP and YN, an Ls-Rs branch in parallel with Cp and Rp, and a tanh conductance ipk tanh(v / vsat) across YP and YN for the pair. It is fitted at each corner to the extracted core. The table gives the fitted elements at codes 0, 16 and 31 from the model bench of the sign-off run. Rp is fitted as its conductance Gp, which crosses zero at some codes, because the Ls-Rs branch alone slightly overstates the loss there. The node's net loss stays positive at every code.

| Corner, code | Ls (nH) | Rs (ohm) | Cp (fF) | Gp (uS) | ipk (uA) | vsat (mV) | f model / transistors (MHz) |
|---|---|---|---|---|---|---|---|
| tt, 0 | 148.3 | 334 | 230.9 | 178 | 45.0 | 102.8 | 780.7 / 798.6 |
| tt, 16 | 163.3 | 300 | 357.9 | 47 | 46.0 | 103.0 | 589.1 / 594.7 |
| tt, 31 | 176.0 | 290 | 470.0 | -49 | 48.3 | 103.4 | 486.7 / 487.4 |
| ss_hot, 0 | 159.1 | 385 | 239.3 | 10 | 44.8 | 122.8 | 718.6 / 732.5 |
| ss_hot, 16 | 181.9 | 359 | 335.9 | -55 | 47.1 | 123.3 | 561.3 / 564.9 |
| ss_hot, 31 | 200.0 | 354 | 419.7 | -108 | 50.0 | 123.9 | 471.2 / 471.1 |
| ss_cold, 0 | 163.0 | 384 | 245.1 | -69 | 24.8 | 77.1 | 702.0 / 710.0 |
| ss_cold, 16 | 190.7 | 364 | 344.4 | -141 | 25.6 | 77.3 | 541.2 / 539.4 |
| ss_cold, 31 | 215.3 | 362 | 428.4 | -181 | 27.3 | 77.7 | 450.1 / 445.7 |
| ff_cold, 0 | 147.2 | 329 | 233.9 | 158 | 36.3 | 85.0 | 779.6 / 785.0 |
| ff_cold, 16 | 170.8 | 307 | 337.2 | 62 | 36.0 | 85.0 | 597.6 / 593.7 |
| ff_cold, 31 | 191.6 | 304 | 424.6 | 5 | 37.1 | 85.1 | 496.9 / 490.6 |
| ff_hot, 0 | 165.2 | 347 | 219.1 | 538 | 88.8 | 142.8 | 764.4 / 783.6 |
| ff_hot, 16 | 172.9 | 308 | 367.1 | 391 | 93.9 | 143.9 | 563.4 / 570.8 |
| ff_hot, 31 | 178.2 | 293 | 504.0 | 260 | 99.2 | 145.1 | 461.1 / 463.8 |

The model runs 0.7 to 2.5% below the transistors at code 0. It takes the pair's capacitance from AC at a small signal, and in scratch decks at tt the pair added about 9 fF less at the running swing, which is about 2% of frequency. On the model the calibration ends on codes 9 (ss_cold) to 16 (ff_cold).

## Layout

The core (both halves, the pair and four banks) is drawn by layout/lucai_layout.py and passes DRC, LVS and extraction in `signoff run signoff/lucai_core.toml`, 28,284 um2 in all. The extracted wiring capacitors sum to about 48 fF on each X node, 39 and 40 fF on YP and YN and 6.6 fF on each G node, and every figure above runs on the extraction with each transistor's fingers merged into one device (layout/merge_fingers.py).

![Layout of the core](plots/lucai_core_layout.png)

![Frequency against code at the five corners, extracted core](plots/tuning.png)

scripts/plot_tuning.py drew the tuning plot from the tune runs of that sign-off, and layout/snapshot.py the layout, both with `make plots`.
