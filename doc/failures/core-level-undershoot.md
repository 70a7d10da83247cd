# Tail gate kicked at enable, and a detector too weak to restart the core

The whole `signoff run signoff/lucai.toml` of 02:04 to 02:19 UTC on 2026-12-25, with the tail at 24 units, left samples 2 and 39 of the 40 at ss_hot dead through the code-0 window. The margin post read no frequency there, so four margin rows and recovery_samples had no value.

The margin deck of sample 2, run again with TG, the integrator node TC and the detector's drains saved, showed two causes:

- When EN rises, the tail's drain steps up from VSS towards the pair's sources. Its gate-drain capacitance (96 um of gate) puts about 40 fC on TG, and RI holds CI back for the first nanoseconds, so TG rose from 645 to 683 mV, 38 mV above NB. The burst reached 340 mV a side.
- At the set swing the tail is only about 10 mV of TG above the point where the oscillation stops, and the envelope lags the tail near that point, so TG passed it while the control pulled the burst down. With no swing the control raised TG by a seventeenth of the detector's tail current, the difference between the 9 um reference and the 8 um of MAP and MAN. Samples 2 and 39 have a detector offset that sets only 24 to 26 mV a side, so with no swing they had almost no upward current left, and the core stayed dead for more than 100 ns.

## Steps

| Change | Run | Result |
|---|---|---|
| CN, three unit MIMs from TG to ENN, the enable inverter's output, which falls as EN rises | margin, 40 samples at ss_hot, 02:33 to 02:39 UTC | burst 170 to 190 mV a side, samples 2 and 39 still dead |
| CN of three units, CI 1.6 pF | margin, 40 samples at ss_hot, 02:43 to 02:48 UTC | the climb slowed as much as the fall, sample 2 sat at 24 mV a side through the code-0 window |
| CN of three units, MR 11 um | margin, 40 samples at ss_hot, 02:51 to 02:57 UTC, then the whole sign-off, 03:05 to 03:20 UTC | every sample ran, recovery at most 51 ns, but ac_agree_code0 reached 2.06% at tt and ff_hot with the larger swing, and t90 at ff_cold rose to 47 ns |
| MR 10.5 and 10 um, CN of three units | margin at the five corners without mismatch | ac_agree_code0 1.97% and 1.86% at ff_hot |
| CN of two and of three units, MR 10 um | startup at the five corners | t90 at ff_cold 37 and 49 ns at code 0 |

At ff_cold the pair's margin at the start tail is only about 1.0, so there the core had started from the kick itself, and a full cancel leaves the control to raise TG first.

## Fix

CN is two unit MIMs (about 14 fF), which takes back part of the kick, and MR is 10 um, so that the upward current with no swing is about a ninth of the detector's tail instead of a seventeenth. The figures of the 40 samples are in the README.

Scratch decks must run with the ngspice start-up file that signoff writes for the kit (SPICE_USERINIT_DIR pointing at its spice folder). Without it ngspice read the same deck in another compatibility mode and drew other mismatch values for the same seed, and the first scratch runs of this fix looked better than the bench.
