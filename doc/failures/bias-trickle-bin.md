# lucai_bias: trickle device in a bin with a negative Pclm

The first trickle device M7 was a pfet_01v8 of W=0.42 and L=20. An operating point of lucai_bias at ss_hot and at ss_cold in a scratch deck stopped with "Fatal: Pclm = -0.00102272 is not positive" for pshort_model.41, and every device current read zero. The bias bench at the same corners had printed figures, and its log did not show the error.

The ss parameters of that bin (L from 8 to 20.2 um, W from 0.42 to 0.55 um) give a negative channel-length modulation coefficient at L=20 um. M7 is now W=0.6, whose bin passes the check at all four corners, and the trickle is 0.36 to 1.15 uA over the corners.
