# Amplitude control reading the offset between YP and YN

In the first whole sign-off run of the revised core, two of the 40 mismatch samples at ss_hot stopped oscillating a few nanoseconds after EN. Both halves' mismatch left a DC offset of 25 to 35 mV between YP and YN (sample 1 of the margin bench), and the rectifier, whose gates sat on YP and YN directly, read that offset as swing. The control lowered the tail until the oscillation died, and the offset alone then held it at its set level.

The rectifier's gates now take YP and YN through four MIM units each and sit on the common mode through 85 kohm, so only the swing reaches them. The coupling divides the swing by about 0.9, and the reference device went from 9 to 8.8 um to keep the set level where it was.
