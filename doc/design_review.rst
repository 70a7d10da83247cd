LUCAI design review
===================

The plan was read by reviewers who had no part in it, with only the specification, the plan and the locked rows.
They worked concrete cases by arithmetic, without simulation, and the plan was changed for every finding.
A second reading of the plan added five cases (R1 to R5).
The last column names the bench or run that covers each case and what it showed so far.
The first cut on transistors was then reread and rerun, and three exploratory studies tried the fixes (cases 9 to 16).
The plan's second revision took them all, and the circuit was redesigned to it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - With a res_high_po beta multiplier the frequency follows 1/RC, so code 31 at ff_cold stays above 540 MHz
       and the first step is 3.2 to 3.7%. The range needed (2.02 to 2.10) exceeds the 1.93 that a 3% step allows.
     - high
     - The beta multiplier's resistor is a cap_mim_m3_1 switched at REF, so gm follows f_REF times a MIM
       capacitance and the kit's R and C corners cancel. REF runs whenever the oscillator runs.
     - tune bench at four corners (schematic): 784, 552 and 433 MHz at codes 0, 16 and 31 at tt, 709 to 799 MHz
       at code 0 and 378 to 453 MHz at code 31 over the corners, a slow-to-fast spread of 1.13 at code 0
   * - 2
     - The gyrator limits the amplitude before the pair does. M2 cuts off at 37 to 58 mV a side and the transient
       runs 4 to 11% below the AC resonance that the model is fitted to.
     - high
     - The pair's tail limits the amplitude. C_Y/C_X is set near gm1/gm2, so Y swings no more than X.
     - superseded by case 11: the amplitude control holds 50 to 81 mV a side at the five corners, and the margin
       bench compares the
       transient with the pair-on zero phase at the settled tail (rows ac_agree_code0 and ac_agree_code31)
   * - 3
     - M2 carried the difference of the pair current and M3, so a pair-to-M1 offset moved its current 1.5 times
       as much. The worst of 40 samples at ss_hot, code 0, was near 635 MHz.
     - high
     - M5 sinks the current of M2, the pair has an nfet tail, and M3 returns half the tail as a pfet mirror.
     - margin rows, 40 samples at ss_hot on the extracted core, whole sign-off of 03:33 UTC on 2026-12-25: code 0
       at least 713.3 MHz, code-31 ratio 1.449 in sample 40 (missed, case 24, set by the offset between the
       halves rather than by M2's current)
   * - 4
     - With EN low nothing held X, so the AC bench needed the pair on and the model counted the pair twice.
     - high
     - M5 holds X with EN low. The AC loss is taken with the pair off, and the model's Cp takes the pair's
       small-signal capacitance, while its tanh comes from the pair's DC sweep.
     - margin bench: G_res 0.69 mS at code 0 and 0.85 mS at code 31 at tt, positive; rfq bench: X holds 0.68 V
       at tt, 0.62 V at ff_cold and 0.71 V at ss_cold with EN low; model bench, whole sign-off of 05:40 UTC on 2026-12-25: the model settles at
       every corner and code (drift under 0.001%), model_agreement at most 2.46% (ff_hot, code 0)
   * - 5
     - At ss_cold the stack through a half leaves about 0.15 V for the swing at Y, and body effect on M2 takes
       the rest.
     - medium
     - M2 sits in an isolated p-well with its body at X. The buffer is designed for 50 mV a side.
     - tune, startup and buffer benches at ss_cold, whole run of 15:41 UTC, extracted core: met; M4 keeps 0.11 V
       over V_dsat with the swing
   * - 6
     - With 3% local steps the trim error bound is 2.03 to 2.24% at the slow corners.
     - medium
     - The switched-MIM bias brings the steps near the landing codes to about 2.2%.
     - trim bench at tt: code 15, 603.8 MHz, 0.63%; model bench, whole sign-off of 05:40 UTC on 2026-12-25: cal_error at most 0.88% (tt);
       main_every_corner is not built yet (the top bench, in signoff/pending)
   * - 7
     - Calibration that starts while the bias still settles can clear the MSB at ff_cold and end 19% high.
     - medium
     - The trim logic's reset is released after the bias has settled, which bias_startup bounds.
     - bias bench: settled within 0.96 us of the later of the ramp's end and the first REF edge at five corners;
       rtl bench: a frequency that still settles with a 40 ns time constant when the first window opens ends on
       the right code; the top bench with the trim logic on transistors is not built yet
   * - 8
     - The CPU budget was low for a top bench of about 171 transistors.
     - low
     - Budget raised, and planted faults aim at short benches.
     - CI wall time, recorded in the README: 18.4 minutes on 8 cores and 113.6 CPU minutes of the 200 with the
       model, the trim logic and its flow, before the top bench
   * - R1
     - The 600 MHz node CK ended at the divider, so the tile received only f/8.
     - high
     - lucai has a CK_OUT port driven from CK through a kit clock buffer (clkbuf_4). The power and trim benches
       load it with four clkbuf_8 inputs and 30 fF of wire.
     - power and trim benches
   * - R2
     - Only the leaf cells would be drawn and checked, so a wiring fault between cells, or 25 fF of wire on X and Y
       (6% in frequency), would pass every row.
     - high
     - The assembled lucai_core gets its own analog configuration and layout key, with DRC and LVS, and its
       extracted netlist serves every row that names the extracted core.
     - signoff/lucai_core.toml: DRC, LVS and extraction pass for the drawn core (52.2 fF of wiring on X, 40.1 to
       40.8 fF on Y, 5.0 fF on G), and its row runs on the core alone; every bench of signoff/lucai.toml runs on
       its extraction with merged fingers
   * - R3
     - A reference that starts 10 us after reset release leaves the bias unsettled during the first window, so the
       MSB is cleared and the search ends 7% high with DONE set.
     - high
     - The trim logic waits 48 REF cycles after reset, and the bias settling is bounded from the first REF edge.
     - rtl bench: with REF 10 us late done comes 388 REF cycles after REF starts and the pick is right; model
       bench, whole sign-off of 05:40 UTC on 2026-12-25: with REF 10 us late cal_time is 15.48 us from the first REF edge and cal_error at most
       0.88% (tt); the whole-circuit late-REF run is not built yet (the top bench, in signoff/pending)
   * - R4
     - The margin samples forced PB and NB, so they held no bias mismatch, which can move f(0) by 5% or more.
     - high
     - Each margin sample settles lucai_bias and the core together in transient with mismatch in both, and the AC
       part uses that sample's averaged PB and NB.
     - margin bench
   * - R5
     - EN was to turn M3 off, but lucai_half had no port for its gate, so M3 kept feeding X with the pair off.
     - high
     - lucai_half has a port PT for the gate of M3, driven by lucai_pair from a pfet mirror of its EN-switched tail.
     - rfq and margin benches, with EN low through PT
   * - 9
     - The stack of the pair's V_GS, its tail, V_GS2 and M4 does not fit in 1.6 V, so nothing oscillated at ss_hot,
       ss_cold, or tt and ff at 1.6 V.
     - high
     - The pair sits on Y, where its tail has room. M6 and RLS push a current through Rf so that X sits below G,
       M2 is wider and the NB diode has a W/L of 8.
     - startup bench: every corner starts within 12 ns; headroom of M4 at ss_cold 0.14 V and of M5 at ss_hot
       0.15 V, both with the regulated swing
   * - 10
     - The MIM corner moves a 1.85 um unit more than an 18 um plate, so the switched-MIM bias left -5% and +10% of
       f uncancelled and the slow-to-fast spread was 1.40.
     - high
     - Both plates of the switched resistor, the banks and the fixed MIMs on X and Y are arrays of the 1.85 um unit.
     - tune bench: code 0 at 700 MHz (ss_hot) to 824 MHz (ff_cold), a spread of 1.18
   * - 11
     - The transient ran 5% below the AC resonance at tt and 9% at ss_hot, where the swing reached 159 mV a side.
     - high
     - lucai_level holds the swing near 50 to 80 mV a side at Y, starting from 24 tail units with TG preset on NB.
     - margin bench, rows ac_agree_code0 and ac_agree_code31 (transient against the pair-on zero phase at the
       settled tail, within 2%): +1.86% at ff_hot and -1.48% at ff_cold, whole sign-off of 03:33 UTC on
       2026-12-25
   * - 12
     - With the pair on Y the resonance at X is far from the running frequency, so a margin or a model taken at X
       is wrong.
     - high
     - Loss, pair conductance and the model's port are all taken at Y, at the pair-on zero phase.
     - margin bench, whole run of 15:41 UTC, extracted core: gm ratio 2.75 at code 0 and 2.19 at code 31 at ss_hot
       without mismatch; model bench, whole sign-off of 05:40 UTC on 2026-12-25, model port at Y: model_agreement 1.14 to 2.46% over the five
       corners
   * - 13
     - The same bank is a smaller share of C_Y than of C_X, so the largest step reached 3.1%.
     - medium
     - Measured here the other way round: with Rf the inductance follows C_X only weakly, so the X banks carry two
       units a bit and X had 36 fixed units (six since case 26), which makes f follow close to 1/C.
     - tune bench on the extracted core: binary banks stepped 3.88% at the carries at ss_cold, because an off bit's
       floating switch node keeps a fixed load; with units weighted to the measured curve (X 2, 4, 7, 14, 28 and
       Y 1, 2, 4, 7, 14) the largest step is 2.61% at ss_cold, whole run of 15:41 UTC
   * - 14
     - The bias starts only from a supply ramp; with a settled supply or a late REF the loop stays dead.
     - high
     - A level-sensitive start-up feeds NCORE from the PCORE diode while the loop carries less than a trickle.
     - bias bench: four cases at four corners, worst 1.04 us (ss_hot); the planted fault
       tests/faults/bias_startup_gate.patch (M7's gate on VDD) leaves the loop dead from a settled supply at every
       corner and is caught by bias_startup in every `signoff run`
   * - 15
     - A symmetric core starts from numerical imbalance, so start-up time followed the time step.
     - medium
     - Every bench kicks YP through one MIM unit from an edge with EN, and lucai itself carries that kick.
     - startup bench
   * - 16
     - CI took 45 minutes on 8 cores, and the plan's table left out the trim transient, the tune segments and the
       faults.
     - medium
     - reltol 1e-3 with a 50 ps step, the trim search in one transient, a shorter supply ramp for the margin
       samples, merged fingers in the extracted core, no divider in the benches that read Y, and the planted
       circuit fault on the bias bench.
     - CPU minutes per bench in the README; the speed note. `.ci/run` of commit b801d6f in a fresh clone, five
       corners: 15.4 minutes on 8 cores, 104.3 CPU minutes (case 22)

The drawn core was then rerun over corners and mismatch, on its extraction with the bias, amplitude control, buffer and divider on their schematics.
The tune bench ran at the sixteen pairings of ss and ff, 1.6 and 1.95 V, -40 and 105 C and low and high R and C and at tt with low and high R and C, the startup bench at three of them, every other bench at ff, 1.95 V, 105 C with high R and C, and the 40 mismatch samples at slow, 1.6 V, 105 C with low R and C (cases 17 to 22).
The plan was revised again, and a reading of the revised plan and the lock by arithmetic added cases 23 to 27.
No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 17
     - The lock paired slow transistors with high R and C, on the rule that high R and C lower every frequency.
       With the switched-MIM bias they raise it (code 0 at tt runs 732 MHz with low and 777 MHz with high R and C).
       Over the sixteen pairings code 0 is lowest at ff, 1.95 V, 105 C with high R and C (662.1 MHz) and at ss,
       1.6 V, -40 C with low R and C (666.0 MHz), against 718 MHz at the worst locked corner.
     - high
     - The lock has five corners. ss_hot and ss_cold take low R and C like ff_cold, and ff_hot (ff, 1.95 V, 105 C,
       high R and C) is added. The tune and startup benches also run at the fourteen other pairings, tt with low
       and high R and C included, so 19 pairings in all. The tuning rows aim at 5% to spare at every corner,
       which the recentred curve of case 26 is to give.
     - every row at the five corners; code 0 lowest at ss_cold (710.0 MHz) and code 31 highest at ff_cold
       (490.6 MHz) in the whole sign-off of 03:33 UTC on 2026-12-25; tune and startup benches at the 19
       pairings in the corner crossings note, every row met, code 0 at least 710.0 MHz and code 31 at most
       517.8 MHz (ff, 1.95 V, 105 C, low R and C)
   * - 18
     - At slow, 1.6 V, 105 C with low R and C, 12 of the 40 samples ran code 0 below 660 MHz (worst 610.9 MHz) and
       14 had a code-31 margin under 1.5 (worst 1.34). Code 0 followed PB with a correlation of -0.99. PB moved by
       21.5 mV (one sigma) with either R and C, set by the beta multiplier's 1 by 2 um core devices and its 2 to
       4 um mirrors, and with low R and C the frequency followed PB three times as steeply (sigma 36 against
       12 MHz).
     - high
     - lucai_bias is built from matched devices. The mirror pfets M3, M4, M10 and M11 are L=8 and W=16 in four
       4 um fingers, the nfets M1, M2 and M6 are L=8 at W=3.15, which holds the tt currents, and the PB diode
       M14 and its feed M13 are four units each. The gates of the long pfets set the PCORE pole, so the MOS
       capacitors M19 and M20 were removed. The long devices first slowed the bias, so M5 became a 4 um lvt
       start-up feed, M6 half of M1, and M10 and M11 L=6.12 W=12, which brings PB within 2 mV by 1.03 us at every
       corner (failure note "lucai_bias: output mirror gates and a low hand-over hold PB back"). The margin
       bench's 40 samples at ss_hot give a PB sigma of 4.63 mV. The steeper slope with low R and C comes from the
       bias current, which the MIM corner sets more than twice apart (9.6 against 21.5 uA at ss_hot), so it stays,
       and the matching cuts what it multiplies (failure note "Frequency follows PB more steeply with low R and
       C").
     - margin bench at ss_hot, 40 samples, with PB printed for each sample (pb_v): PB sigma 4.63 mV, code 0
       at least 713.3 MHz (margin_f_code0), margin_gm_code31 missed at 1.449 in sample 40 (case 24); a second
       draw outside CI (seed 2), PB sigma 4.27 mV and code
       0 at least 721.4 MHz
   * - 19
     - At ff, 1.95 V, 105 C with high R and C, M5 ran 53 mV into triode and the tail only 29 mV above V_dsat, and
       X sat at 0.15 V with EN low. Code 0 fell to 662 MHz there, 9% below the same corner at 1.6 V. At tt,
       1.95 V, 105 C with high R and C, M5 kept 13 mV. The set swing ran from 41 mV a side (ff_cold) to 69 mV
       (ss_hot with high R and C), where M4 kept 3 mV.
     - high
     - M8, a 4 um by 1 um nfet with its gate on PB, takes current off G only at the high supply, where PB sits
       well above VSS, so X rises at ff_hot and stays put at 1.6 V. RLS and M6 stay, because without RLS M4 kept
       only 17 mV at ss_cold (failure note "Level shift without RLS"), and a weak M8 let the core run a 49 MHz
       relaxation at ff_hot (failure note "Relaxation at ff, 105 C with a weak M8"). A wider M2 at two thirds
       of its current with M5 cut to 13 units gave M4 more room but cost 9% of code 0 and was taken back
       (failure note "Follower at two thirds of its current"). The set swing follows temperature, because the
       rectifier runs near weak inversion, and a larger detector or reference ratio that matched better cost
       frequency or headroom (doc/attempts, "Set swing in mismatch").
     - startup bench at the five corners and the 19 pairings, headroom of M4, M5 and the tail at codes 0 and 31
       and the swing a side: at the five corners M4 keeps at least 77 mV (ss_hot), M5 57 mV (ff_hot) and the
       tail 176 mV (ff_hot), and the swing runs from 49.6 to 81.2 mV a side. At the crossings M4 is 36 mV into triode at ss, 1.6 V,
       105 C with high R and C and M5 3 mV at ff, 1.6 V, 105 C with high R and C, both listed in signoff/pending
   * - 20
     - rf_q_gain shorted Rf for DC as well, which put G on X and moved M1 off its operating point. The case without
       Rf read L = 8.6 uH and Q = 0.013 at ss_hot (gain 96) and Q = 0.069 at ss_cold (gain 25), so the comparison
       was made against a broken circuit.
     - medium
     - The rfq bench bypasses Rf for AC alone. A 1 uF capacitor from G to X is switched in through its resistor
       (1e12 ohm for the first AC run, 1 milliohm for the second), so both runs share the operating point that Rf
       sets. The post fits each sweep to a series Ls-Rs branch in parallel with Cp and Gp and prints L and the
       series loss with and without Rf beside the two Q figures.
     - rfq bench at the five corners, row rf_q_gain with L and the series loss printed for both runs, least
       2.86 at ff_cold
   * - 21
     - A code change can stop the oscillation until the amplitude loop restarts it. After the margin bench's step
       from code 0 to 31 the swing fell to 2 mV in one sample at ss_hot and to 10 mV at ss_cold, and it came back
       within 50 to 70 ns. The slowest of the 40 samples took 90 ns, and the trim logic is to wait 3 reference
       cycles (120 ns) after each bit change. The set swing spread from 40 to 86 mV over the samples, and a
       sample whose detector sets a small swing stays dead longest.
     - medium
     - The margin bench prints recovery_ns, the time after the step until the swing at Y stays within 10% of its
       settled value, with the settled mean taken off so that an offset between the halves does not split the
       peaks. Two project rows bound it at 100 ns, recovery at every corner and recovery_samples over the 40
       samples at ss_hot. The six mirror devices of lucai_level are 12 um by 2 um, which halves their current
       mismatch and with it part of the spread of the set swing. The reference ratio of the detector is 1.25
       instead of 1.125, which nearly doubles the upward current with no swing, and two unit MIMs from TG to the
       enable inverter's output take back part of the charge that the tail's drain puts on TG at enable
       (failure note "Tail gate kicked at enable, and a detector too weak to restart the core").
     - margin bench, row recovery at the five corners, at most 35.8 ns (ss_hot), and row recovery_samples over
       the 40 samples at ss_hot, at most 74.3 ns (sample 39); the top bench is not built yet
   * - 22
     - Five corners and a top bench at every corner do not fit the old CPU split. The whole circuit costs about
       69 CPU seconds per simulated microsecond and the top bench needs about 17 us, 20 minutes a corner.
     - low
     - The transistor benches are to fit about 95 CPU minutes at five corners, the margin samples included. For
       that, the startup and stability benches each run in one transient, with the second code after a code
       change or a second enable, the buffer bench runs in one transient, and the benches that read Y leave the
       divider out.
       The top bench's share is case 23.
     - CPU minutes per bench in the README: .ci/run 113.6 CPU minutes in a fresh clone of commit abd632e with the
       model, the logic and its flow, the transistor benches 92.8 of it by their run folders (98.6 in the clone of
       b801d6f), listed in signoff/pending until the top bench is built
   * - 23
     - The top bench simulates about 16.5 us (388 reference cycles and 1 us of counting), 19 CPU minutes a corner
       at 69 CPU seconds per microsecond and 95 at five corners, and the late-REF case adds 19. With the
       transistor benches at 110 and the model fault at five corners the run reaches 245 to 265 CPU minutes, more
       than a 2-core machine has in 120 minutes.
     - high
     - Not built yet. The whole circuit is to run at about 54 CPU seconds per microsecond, checked against a
       10 ps-step run, and the late-REF whole-circuit case becomes a recorded make target outside CI, with the
       bias bench and the model's calibration holding the late REF in CI. Both belong to the top bench with the
       trim logic, which is not written and is listed in signoff/pending. The transistor benches are to stay
       under 95 CPU minutes (case 22).
     - CPU minutes per bench in the README; the top bench is not built yet (main_every_corner in signoff/pending)
   * - 24
     - A PB sigma of 7 mV cannot carry margin_gm_code31 at ss_hot. With low R and C the 40 samples had a mean of
       1.54 and a sigma of 0.084, of which PB explains all but 0.037, so the worst of 40 stays near 1.44 after
       matching. The start tail cannot rise, because 1.75 times nominal runs in a 205 MHz mode at ff_cold.
     - high
     - The matched bias of case 18 brings the PB sigma under 5 mV. A wider pair did not raise the nominal code-31
       margin. At the start tail the pair already runs in weak inversion, so its margin stays flat within about 1%
       from 14 to 28 um and falls to 1.50 at 42 um, whose capacitance lowers code 31 and raises the loss at Y
       (failure note "Wider pair lowers the margin"). The pair is 21 um in seven 3 um fingers, the peak of that
       sweep. A tail of 28 units gave 2.14 and 1.94 at codes 0 and 31 without mismatch, but its larger start
       burst left two samples dead through the code-0 window, so the tail stays at 24 units with M7 at 12
       (failure note "A larger tail leaves the core dead after the start burst"). Without mismatch the margin
       at ss_hot is 1.84 and 1.69. Over the 40 samples the worst code-31 margin is set by the offset between
       YP and YN, which the pair doubles at DC, not by PB. Gates coupled for AC alone lift the worst sample above
       1.5 in a scratch copy and are not drawn yet (doc/attempts, "Code-31 margin", attempt 3).
     - margin bench at ss_hot, 40 samples, row margin_gm_code31: missed at 1.449 in sample 40, listed in
       signoff/pending after three recorded attempts; a second draw outside CI (seed 2), worst
       1.469, also one sample below 1.5
   * - 25
     - The specification names schematic transistors for the margin rows and the lock labelled them so, while the
       samples ran on the extracted core, for which the sizes were set. The schematic core without wiring misses
       margin_gm_code31.
     - medium
     - The lock's descriptions of the margin rows say what runs, 40 samples on the extracted core, whose devices
       are the schematic's with the drawn wiring added. The samples stay on the extraction because the drawn
       core's schematic cannot carry ideal wiring capacitors, which LVS refuses.
     - margin bench, rows margin_gm_code0, margin_gm_code31, margin_f_code0 and margin_f_code31 (40 samples at
       ss_hot, extracted core)
   * - 26
     - The plan's target of r near 1.78 came from a step factor of 1.1. On the drawn core the largest step is
       about 1.37 times (r - 1)/31, so r = 1.78 would step about 3.4%.
     - medium
     - The bank units stay as in case 13, so r stays near 1.6. The fixed MIM on each X node went from 20 to 6
       units, which raises code 0 more than code 31 and recentres the curve.
     - tune bench at the five corners and the 19 pairings, rows tune_code0, tune_code31 and tune_step: at the
       five corners 710.0 MHz (ss_cold), 490.6 MHz (ff_cold) and 2.81% (ff_hot), and at the 19 pairings at most
       517.8 MHz at code 31 and 2.94% (corner crossings note)
   * - 27
     - A circuit fault that moves the model (an Rf of the wrong length) also moves the model's own fit, so
       model_agreement compares like with like and cal_error stays under 2%. The fault would not be caught.
     - medium
     - The planted circuit fault draws the amplitude control's reference device twice too wide, which sets about
       1.8 times the swing and parts the transistors from the model fitted to them.
     - planted fault tests/faults/level_reference.patch, whole sign-off of 05:40 UTC on 2026-12-25: caught by model_agreement, 2.11 to 5.04% at
       the five corners, missed 3% at four of them
   * - 28
     - The documents did not say that the code is held from DONE, so the 2% holds only at the trim's supply and
       temperature.
     - low
     - The datasheet's Operation and the README's Trim logic say so.
     - none; a change to the documents
