# Code lines kicking the bias

In the extracted core, the frequency after each code change drifted by up to 1.5% for 30 to 40 ns before it settled, upwards when a bit turned off and downwards when one turned on. The tune bench reads each code 30 ns after the change, so its steps alternated between 1.1% and 3.4%.

The core's met3 column ran the B0 line beside the NB line, with 3.9 fF between them. A 1.8 V edge on B0 moved NB by a few millivolts, which changed the current of M5 in both halves until the bias recovered.

VDD now runs in the column between NB and B0. B0 to NB fell to 0.2 fF and the drift disappeared in the same bench (tune at tt on the extracted core, codes 0 to 8, cycle by cycle).
