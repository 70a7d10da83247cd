# lucai_bias: start-up latch powers up in the wrong state

The first zero-current latch sensed the loop with a pfet mirror of PCORE pulling a node RUN high against a weak nfet, and an inverter drove the start device from RUN. In a scratch deck at tt with the 1 us ramp the loop never started.

While every device was still below threshold, RUN followed VDD through its junction and overlap capacitance, so the latch came up in its running state and the start device was never turned on.

The latch now holds the start node itself. START is tied to VDD by C6 and START_N to VSS by C7, so the supply ramp sets START high. The hold device M7 is LVT, so the latch holds from about 0.6 V, and M6 on NCORE resets it once the loop carries current.
