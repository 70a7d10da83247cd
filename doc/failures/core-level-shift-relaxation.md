# Relaxation at ff, 105 C with a weak M8

One step on the way to the fix in "Level shift without RLS" had RLS removed, M6 at 6 um and an M8 of 1.5 um by 1 um. At ff, 1.95 V, 105 C with high R and C, code 0, the core left its 600 MHz mode and ran a 49 MHz relaxation, with Y swinging from 0.65 to 0.91 V and X from 0.13 to 0.35 V, while TG held steady at 0.58 V. The run was the scratch startup fixture at code 0 on the extracted core with edited sizes.

X sat at 0.23 V on average, so M5 was in triode for much of each cycle, and the loss at X no longer damped the slow mode. The amplitude control cannot help there, because it reads the swing near the running frequency.

## Fix

M6 went back to 3.2 um with RLS kept, and M8 became 3 um by 1 um. X then sits at 0.29 V at that corner and the core runs at 600 MHz again.
