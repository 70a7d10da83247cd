# Follower at two thirds of its current

To give M4 room at ss, 1.6 V, 105 C with high R and C, M2 was widened from 16 to 24 um while M5 was cut from 18 to 13 units, so that M2 ran at about two thirds of its current with Y about 50 mV lower ("Level shift without RLS"). M8 was added in the same step to take level shift off G at the high supply.

The tune bench on the extracted core at tt gave 634.1 MHz at code 0 with this half and the large detector, and 696.9 MHz with the former M2 and M5 and the same detector (`signoff sim signoff/lucai.toml tune --corner tt`, 23:45 UTC). The 9% loss follows from the gyrator's frequency, which goes as the square root of gm1 gm2. M2's gm falls with its current, and its wider gate adds capacitance to Y.

## Fix

M2 is 16 um and M5 18 units again. M8 stays, since it acts only at 1.95 V, where X sat lowest. M4's headroom at 1.6 V with high R and C is therefore still open.
