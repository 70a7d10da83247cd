# lucai_bias: start-up latch powers up in the wrong state

The first zero-current latch sensed the loop with a pfet mirror of PCORE pulling a node RUN high against a weak nfet, and an inverter drove the start device from RUN. In a scratch deck at tt with the 1 us ramp the loop never started.

While every device was still below threshold, RUN followed VDD through its junction and overlap capacitance, so the latch came up in its running state and the start device was never turned on.

The next latch held the start node itself. START was tied to VDD by C6 and START_N to VSS by C7, so the supply ramp set START high, and M6 on NCORE reset it once the loop carried current. That latch needed a supply ramp, and it was replaced by the level-sensitive start-up described in "Bias stays off from a settled supply".
