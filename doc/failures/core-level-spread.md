# Set swing spread in mismatch

With MAP and MAN back at one 4 um by 0.5 um device each and MR at 9 um, the set swing spread too widely in the margin bench's 40 samples at ss_hot. MAP and MAN cannot grow, because their gates load Y (see "Larger detector with the old mirrors"), so we measured first what sets the spread.

## What sets the spread

The scratch deck was the margin bench's transient alone (extracted core, ss_hot, no mismatch) with a copy of lucai_level whose sizes are parameters and with a DC source in series with MR's gate. A DC deck of 60 diode-connected copies of each device at ss, 105 C, with the kit's mismatch, gave the spread of V_GS.

| Device | Size | One sigma of V_GS |
|---|---|---|
| MAP, MAN | nfet lvt 4/0.5 | 4.0 mV |
| MR | nfet lvt 9/0.5 | 2.5 mV |
| MPA, MPB, MPO, MPM | pfet lvt 12/2 | 1.6 mV |
| MNM, MNO | nfet 12/2 | 0.7 mV |

| MR | Swing | 2 mV on MR's gate | MPO 1% wider |
|---|---|---|---|
| 9 um (ratio 1.125) | 63.4 mV | +4.0 mV (3.1% per mV) | +1.2 mV (1.85% per 1%) |
| 11 um (ratio 1.375) | 84.0 mV | +3.6 mV (2.15% per mV) | +1.1 mV (1.27% per 1%) |

The offset of the rectifier against the reference dominates. MAP and MAN give about 2.8 mV between them and MR 2.5 mV, so with the 9 um reference the offset alone accounts for about 12% of the swing and the mirrors for about 4%. Cutting MD to 4 um, so that the rectifier runs at a lower current density, left the sensitivity at 2.3% per mV and only lowered the swing to 80 mV, so MD stays at 6 um.

## A larger reference, not kept

We tried MR at 11 um by 0.5 um, so that the reference carries 1.375 times the width of MAP and MAN together. The swing must then rise further before the rectified current matches, and there the rectifier's current grows faster with swing, so the same offset or mirror error moves the swing less. MR sits on YCM, so Y carries no more gate than before.

## Results

The margin bench's 40 samples at ss_hot (`signoff sim signoff/lucai.toml margin --corner ss_hot --samples 40 -j 3`, extracted core) set a swing of 81.9 mV a side on average at code 0 with one sigma of 8.1 mV (9.9%), and 82.0 mV with 8.1 mV (9.9%) at code 31, from 64.9 to 103.9 mV. The mean and sigma are taken from every sample's record with the bench's own peak measure, because 17 samples print no figures (below).

The swing rises by 33 to 35% at every corner, and its spread over the corners stays where it was. The startup bench on the extracted core (`signoff sim signoff/lucai.toml startup --corner CORNER`, code 0) gives:

| Corner | MR 9 um | against tt | MR 11 um | against tt |
|---|---|---|---|---|
| tt | 53.4 mV | | 71.6 mV | |
| ss_hot | 62.6 mV | +17% | 83.6 mV | +17% |
| ss_cold | 43.3 mV | -19% | 57.7 mV | -19% |
| ff_cold | 41.6 mV | -22% | 56.1 mV | -22% |
| ff_hot | 67.9 mV | +27% | 91.9 mV | +28% |

The code 0 frequency at tt rose from 785.97 MHz (previous tree) to 788.75 MHz in the tune bench, likely because the rectifier now carries a smaller share of the tail, so its gates load Y slightly less. Start-up at ss_hot and ff_cold stays under 4.2 ns, level_stability under 14.2 ns and cm_stability above 37 dB, and recovery after the code step without mismatch is 22.7 ns at ss_hot (49.3 ns with the 9 um reference) and 23.0 ns at ff_cold.

## Outcome

The 11 um reference met the spread in mismatch but raised the swing by a third at every corner, to 92 mV a side at ff_hot. M5 at ff_hot and M4 at ss_hot have about 70 and 90 mV of room at the present swing, and X and Y swing with it, so the larger swing would take M5 under its 50 mV. MR stays at 9 um, and the spread of the set swing in mismatch stays open (doc/attempts, "Set swing in mismatch").

## Open

- The swing at the corners still follows temperature, as a rectifier near weak inversion does, and the ratio does not change that. ff_hot is 28% above tt and ff_cold 22% below.
- In 17 of the 40 samples the margin bench's post stopped with "the amplitude leaves its band inside the settled window", so those samples give no margin or recovery figures. The halves' mismatch leaves 15 to 24 mV of DC between YP and YN, and the positive and negative peaks of YP - YN then differ by more than the recovery measure's 10% band although the envelope is settled. This was not caused by the new reference. The recovery measure now takes the mean of the settled window off the signal before it reads the peaks. Sample 1 failed in the same way with the 9 um reference, where its 22.5 mV of DC makes the peaks differ by 21% of the mean (15% with 11 um).
- With the 11 um reference, sample 39, which set the smallest swing (64.9 mV), recovered in 104.8 ns after the code step, over the 100 ns limit.
