LUCAI common-mode kick and amplitude-loop step on the running core
.include "../spice/lucai_core.spice"
.include "fixture_core.spice"
vc0 c0in 0 {vdd * b0}
vc1 c1in 0 {vdd * b1}
vc2 c2in 0 {vdd * b2}
vc3 c3in 0 {vdd * b3}
vc4 c4in 0 {vdd * b4}
.option num_threads=1
.param ten=1.3u tkick=1.7u b0=0 b1=0 b2=0 b3=0 b4=0

* START KICK
vstart start 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})
rstart start startr 100
xstart startr yp sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85

* COMMON-MODE KICK
* One edge through two matched MIMs puts the same charge on both Y nodes.
vkick kick 0 pwl(0 0 {tkick} 0 {tkick + 100p} {vdd})
rkick kick kickr 100
xkp yp kickr sky130_fd_pr__cap_mim_m3_1 W=4 L=4
xkn yn kickr sky130_fd_pr__cap_mim_m3_1 W=4 L=4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(yp) v(yn)

* CODE 0: KICK, THEN LEVEL STEP
* The set level follows the width ratio of the reference device to the rectifier, so scaling the reference's
* multiplier by 1.12 at 1.8 us steps the set level by about a fifth.
stop when time > 1.8u
tran 10p 2.0u 1.2u 50p
delete all
alter @m.xlevel.xmr.msky130_fd_pr__nfet_01v8_lvt[m] = 1.12
resume
wrdata kick0.dat v(yp) v(yn)

* CODE 31
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
save v(yp) v(yn)
stop when time > 1.8u
tran 10p 2.0u 1.2u 50p
delete all
alter @m.xlevel.xmr.msky130_fd_pr__nfet_01v8_lvt[m] = 1.12
resume
wrdata kick31.dat v(yp) v(yn)
.endc
.end
