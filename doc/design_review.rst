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
     - superseded by case 11: the amplitude control holds 40 to 60 mV a side, and the margin bench compares the
       transient with the pair-on zero phase at the settled tail (rows ac_agree_code0 and ac_agree_code31)
   * - 3
     - M2 carried the difference of the pair current and M3, so a pair-to-M1 offset moved its current 1.5 times
       as much. The worst of 40 samples at ss_hot, code 0, was near 635 MHz.
     - high
     - M5 sinks the current of M2, the pair has an nfet tail, and M3 returns half the tail as a pfet mirror.
     - margin rows, 40 samples at ss_hot on the extracted core, whole run of 15:41 UTC on 2026-12-24: met, worst
       687.9 MHz at code 0 and ratio 1.72 at code 31; the same seeds on the earlier tree, whose devices came in
       another order, left sample 6 dead and one ratio at 1.41; a second draw (seed 2) on this tree meets
       every row with a worst code-31 ratio of 1.57, so the code-31 margin is thin
   * - 4
     - With EN low nothing held X, so the AC bench needed the pair on and the model counted the pair twice.
     - high
     - M5 holds X with EN low. The AC loss is taken with the pair off.
     - margin bench: G_res 0.69 mS at code 0 and 0.85 mS at code 31 at tt, positive; rfq bench: X holds 0.68 V
       at tt, 0.62 V at ff_cold and 0.71 V at ss_cold with EN low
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
     - trim bench at tt: code 18, 598.8 MHz, 0.21%; cal_error and main_every_corner are not built yet
   * - 7
     - Calibration that starts while the bias still settles can clear the MSB at ff_cold and end 19% high.
     - medium
     - The trim logic's reset is released after the bias has settled, which bias_startup bounds.
     - bias bench: settled within 0.28 us of the end of 1 us and 100 us ramps at four corners; the top bench with
       the trim logic is not built yet
   * - 8
     - The CPU budget was low for a top bench of about 171 transistors.
     - low
     - Budget raised, and planted faults aim at short benches.
     - CI wall time, recorded in the README: 115 CPU minutes of the 200 before the model, the top bench and the
       trim flow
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
     - not built yet: the trim logic and its top bench with a late REF (listed in signoff/pending)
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
     - lucai_level holds the swing near 40 to 60 mV a side at Y, starting from 24 tail units with TG preset on NB.
     - margin bench, rows ac_agree_code0 and ac_agree_code31 (transient against the pair-on zero phase at the
       settled tail, within 2%)
   * - 12
     - With the pair on Y the resonance at X is far from the running frequency, so a margin or a model taken at X
       is wrong.
     - high
     - Loss, pair conductance and the model's port are all taken at Y, at the pair-on zero phase.
     - margin bench, whole run of 15:41 UTC, extracted core: gm ratio 2.75 at code 0 and 2.19 at code 31 at ss_hot
       without mismatch
   * - 13
     - The same bank is a smaller share of C_Y than of C_X, so the largest step reached 3.1%.
     - medium
     - Measured here the other way round: with Rf the inductance follows C_X only weakly, so the X banks carry two
       units a bit and X has 36 fixed units, which makes f follow close to 1/C.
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
     - CPU minutes per bench in the README; the speed note. `.ci/run` of commit 8668914 in a fresh clone: 16.7
       minutes on 8 cores, 115 CPU minutes
