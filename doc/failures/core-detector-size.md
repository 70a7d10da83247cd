# Larger detector with the old mirrors

The set swing spread too far in mismatch (one sigma 16% of its mean at ss_hot), so we first lengthened the detector and reference to L = 1 at the same W/L (MAP and MAN 8 um, MR 18 um) and left the six mirror devices at 12 um by 1 um. The runs used a scratch deck of lucai_level alone in a behavioural loop, in which a 600 MHz sine at YP and YN follows TG, with 40 samples at ss_hot.

The mean swing fell from 66 to 45 mV and the spread grew to 25% (one sample at 3 mV). With a 1.125 ratio the swing depends on the current ratio of the two sides, so the mirrors' mismatch, which the change did not touch, weighs more as the swing gets smaller. Mirrors at 24 um by 2 um brought the spread to 18% at 42 mV.

## Fix

Every mirror device went to L = 2 at W = 12 um, which doubles both the area and the overdrive and halves their current mismatch. The detector and reference are 4 um by 1 um units, four in each of MAP and MAN and eleven in MR, so W/L is 16 and the ratio 1.375. The larger ratio makes the swing less sensitive to any current error. The same scratch deck gives a mean of 61 mV and one sigma of 7.2%.
