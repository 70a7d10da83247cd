LUCAI tuning: all 32 codes in one transient after the bias settles
.include "../spice/lucai_core.spice"
.include "fixture_core.spice"
.option num_threads=1
.param ten=1.3u tcode=1.6u tseg=60n

* CODE STEPS
* Each bit is a square wave of twice the period of the bit below, so the code counts up by one every segment.
* A segment gives the amplitude loop 30 ns to settle on the new code (it settles in 10 to 20 ns) before its
* frequency is read over the last 30 ns.
vc0 c0in 0 pulse(0 {vdd} {tcode + 1 * tseg} 100p 100p {1 * tseg - 100p} {2 * tseg})
vc1 c1in 0 pulse(0 {vdd} {tcode + 2 * tseg} 100p 100p {2 * tseg - 100p} {4 * tseg})
vc2 c2in 0 pulse(0 {vdd} {tcode + 4 * tseg} 100p 100p {4 * tseg - 100p} {8 * tseg})
vc3 c3in 0 pulse(0 {vdd} {tcode + 8 * tseg} 100p 100p {8 * tseg - 100p} {16 * tseg})
vc4 c4in 0 pulse(0 {vdd} {tcode + 16 * tseg} 100p 100p {16 * tseg - 100p} {32 * tseg})

* KICK
vkick kick 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})
rkick kick kickr 100
xkick kickr yp sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(yp) v(yn)
tran 10p 3.55u 1.55u 50p
wrdata tune.dat v(yp) v(yn)
.endc
.end
