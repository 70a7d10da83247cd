LUCAI common-mode kick on the running core
.include "../spice/lucai_core.spice"
.include "fixture_core.spice"
vc0 c0in 0 {vdd * b0}
vc1 c1in 0 {vdd * b1}
vc2 c2in 0 {vdd * b2}
vc3 c3in 0 {vdd * b3}
vc4 c4in 0 {vdd * b4}
.option num_threads=1
.param ten=1.6u tkick=2.0u b0=0 b1=0 b2=0 b3=0 b4=0

* COMMON-MODE KICK
* One edge through two matched MIMs puts the same charge on both resonator nodes.
vkick kick 0 pwl(0 0 {tkick} 0 {tkick + 100p} {vdd})
rkick kick kickr 100
xkp xp kickr sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xkn xn kickr sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xp) v(xn)
tran 10p 2.07u 1.5u 20p
wrdata kick0.dat v(xp) v(xn)
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
tran 10p 2.07u 1.5u 20p
wrdata kick31.dat v(xp) v(xn)
.endc
.end
