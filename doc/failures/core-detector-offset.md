# Start-up burst and the offset between YP and YN

In the whole sign-off run of the revised core, three of the 40 mismatch samples at ss_hot (samples 1, 5 and 37 of the margin bench) stopped oscillating a few nanoseconds after EN, and three more held a pair conductance of only 1.32 to 1.33 times the loss at code 31 with TG at its start value.

The waveforms of sample 1 show two causes. With 24 tail units the growth from EN is fast, and the first cycles reach 600 mV differential, about ten times the settled swing, before the amplitude control can act. Mismatch between the halves also leaves 25 to 35 mV of DC offset between YP and YN, and the rectifier, whose gates sit on YP and YN directly, reads that offset as swing. After the burst the control lowered the tail until the oscillation died, and the offset alone then held it at its set level.

We tried AC coupling of the rectifier (four MIM units from each Y node, gates on the common mode through 85 kohm). It removed the offset from the reading but not the burst. In the first 20 samples four failed: in one the burst left the pair latched, with TG driven to 1.2 V by a control that saw no swing, and in the others the control, which raises TG by only about 0.1 mV/ns when it sees no swing, had not restarted the oscillation within 400 ns. That change was taken back, and the margin rows stay open.

The fix still needed is a start that does not overshoot (a lower start tail that rises under the control, or a faster control), an upward rate that restarts a dead oscillation within the 200 ns start-up limit, and a limit on TG so that a latched pair cannot be driven further into latch. The records are in doc/attempts/.

The third attempt, a faster control with a loop filter (doc/attempts/), keeps all 40 samples oscillating through the burst. The offset remains, and it is what still holds the code 31 ratio under 1.5 in some samples.
