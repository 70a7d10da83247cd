LUCAI tuning: all 32 codes in one transient after the bias settles
.include "../spice/lucai_core.spice"
.include "fixture_core.spice"
.option num_threads=1
.param ten=1.6u tcode=1.9u tseg=50n

* CODE STEPS
* Each bit is a square wave of twice the period of the bit below, so the code counts up by one every segment.
vc0 c0in 0 pulse(0 {vdd} {tcode + 1 * tseg} 100p 100p {1 * tseg - 100p} {2 * tseg})
vc1 c1in 0 pulse(0 {vdd} {tcode + 2 * tseg} 100p 100p {2 * tseg - 100p} {4 * tseg})
vc2 c2in 0 pulse(0 {vdd} {tcode + 4 * tseg} 100p 100p {4 * tseg - 100p} {8 * tseg})
vc3 c3in 0 pulse(0 {vdd} {tcode + 8 * tseg} 100p 100p {8 * tseg - 100p} {16 * tseg})
vc4 c4in 0 pulse(0 {vdd} {tcode + 16 * tseg} 100p 100p {16 * tseg - 100p} {32 * tseg})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xp) v(xn)
tran 10p 3.5u 1.85u 20p
wrdata tune.dat v(xp) v(xn)
.endc
.end
