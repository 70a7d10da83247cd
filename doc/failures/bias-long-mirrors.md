# lucai_bias: long mirror pfets alone lower the bias current and leave PB spread

The first matching step moved only the pfets to matched pairs: M3, M4, M10 and M11 from L=1 W=2 to L=8 W=16 (four fingers of 4 um). In a scratch deck of lucai_bias with a settled supply, REF at 25 MHz and the bias bench's loads (schematic, `signoff sim` with `--samples 40` at ss_hot), the sigma of PB fell from 20.2 to 7.7 mV. At tt the NB unit current fell from 10.70 to 9.67 uA, 9.7% below the running design.

Two causes were found. The L=1 pfets had raised M4's current above M3's by channel-length modulation, because M4's drain sits far below PCORE, and the long devices remove that gain. The L=2 W=1 core pair M1 and M2 still set about 6 mV of the remaining PB spread: with the same long pfets and M1 and M2 at L=8 W=4 the sigma was 4.8 mV.

We moved M1, M2 and M6 to L=8 and set their width to 3.15 um, which brings the currents back (NB unit 10.88 uA and PB unit 10.31 uA at tt in the bias bench, against 10.70 and 10.14 uA before the change). The PB diode M14 and its feed M13 became four units each, which takes the sigma of PB to 4.7 mV at ss_hot for 30 uA more supply current.

The long devices also change the bias current's corner spread, since the old ratio error grew with the supply. Against the previous circuit, the bias bench's NB unit current is 6% higher at ss_hot and ff_hot and 10% lower at ff_cold (5.75 against 6.41 uA).
