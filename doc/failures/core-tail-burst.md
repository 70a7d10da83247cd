# A larger tail leaves the core dead after the start burst

To raise the code-31 margin at ss_hot towards 1.8, the tail went from 24 to 28 units, with M7 at 14 units to return half of it. The margin bench at ss_hot without mismatch gave 2.14 and 1.94 at codes 0 and 31, against 1.84 and 1.69 with 24 units, and the frequency at code 0 fell by about 1.5%.

The whole `signoff run signoff/lucai.toml` of 00:31 to 00:50 UTC, on the extracted core, then showed the cost. At EN the pair starts from TG = NB with all 28 units, and the first cycles reach 600 to 700 mV differential. The amplitude control pulls TG down hard, passes the value that sustains the oscillation, and the core dies within about 40 ns. In samples 2 and 17 of the 40 at ss_hot it stayed dead through the whole code-0 window (1.45 to 1.5 us), and sample 2 started again only at 1.64 us. At ss_cold without mismatch the core died at 1.38 us and started again at 1.47 us, so the code-0 window read 665.4 MHz against an AC zero phase of 699.9 MHz (ac_agree_code0 -4.93%).

The same circuit with 24 units gave, at ss_cold, ss_hot and ff_cold without mismatch, ac_agree_code0 of -0.45, +1.31 and +0.31% and recovery of 31, 42 and 26 ns (`signoff sim signoff/lucai.toml margin --corner ss_cold,ss_hot,ff_cold --samples 0`, 00:50 UTC).

## Fix

The tail is 24 units again and M7 12 units. The nominal code-31 margin at ss_hot stays near 1.7 (doc/attempts, "Code-31 margin").
