# Core latches after start-up

An early sizing of the core at tt, code 0, with the pair's tail at 0.25 mA and M5 sinking 0.08 mA, started to oscillate about 35 ns after the EN edge and then stuck with XN at 1.66 V and YN at 26 mV. The run was an exploratory deck with an ideal 10 uA reference in place of lucai_bias.

Once the pair steers its whole tail to one side, the other X receives I_T/2 from M3 and loses only the current of M5. With M5 below I_T/2 the follower M2 would have to sink the difference, so it cuts off, X rises to the supply, M1 pulls Y low and M2 stays off.

The fix is a rule for the sizes: M5 (and so the resting current of M2) must exceed I_T/2 at every corner. The cell now has M5 at 14 units and the tail at 16 units in triode (about 0.12 mA at tt), and none of the tune, startup or buffer runs at tt and ff_cold latched.
