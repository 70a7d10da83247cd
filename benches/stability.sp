LUCAI common-mode kick and amplitude-loop step on the running core
.include "../spice/lucai_core.spice"
.include "fixture_core.spice"
.option num_threads=1
.param ten=1.3u tkick=1.7u tcode=2.0u tkick31=2.45u

* CODE
* Code 0 until tcode, then code 31
vc0 c0in 0 pwl(0 0 {tcode} 0 {tcode + 100p} {vdd})
vc1 c1in 0 pwl(0 0 {tcode} 0 {tcode + 100p} {vdd})
vc2 c2in 0 pwl(0 0 {tcode} 0 {tcode + 100p} {vdd})
vc3 c3in 0 pwl(0 0 {tcode} 0 {tcode + 100p} {vdd})
vc4 c4in 0 pwl(0 0 {tcode} 0 {tcode + 100p} {vdd})

* START KICK
vstart start 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})
rstart start startr 100
xstart startr yp sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85

* COMMON-MODE KICK
* One edge through two matched MIMs puts the same charge on both Y nodes. The source falls back slowly
* while code 31 settles, so that a second edge can kick code 31.
vkick kick 0 pwl(0 0 {tkick} 0 {tkick + 100p} {vdd} {tcode + 100n} {vdd} {tcode + 200n} 0 {tkick31} 0 {tkick31 + 100p} {vdd})
rkick kick kickr 100
xkp yp kickr sky130_fd_pr__cap_mim_m3_1 W=4 L=4
xkn yn kickr sky130_fd_pr__cap_mim_m3_1 W=4 L=4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(yp) v(yn)

* LEVEL STEPS
* The set level follows the width ratio of the reference device to the rectifier, so scaling the reference's
* multiplier by 1.12 steps the set level by about a fifth: at 1.8 us on code 0, back at the code change at
* 2.0 us, and again at 2.55 us on code 31. Each stop is deleted once met, since its condition stays true.
stop when time > 1.8u
tran 10p 2.75u 1.2u 50p
delete all
alter @m.xlevel.xmr.msky130_fd_pr__nfet_01v8_lvt[m] = 1.12
stop when time > 2.0u
resume
delete all
alter @m.xlevel.xmr.msky130_fd_pr__nfet_01v8_lvt[m] = 1
stop when time > 2.55u
resume
delete all
alter @m.xlevel.xmr.msky130_fd_pr__nfet_01v8_lvt[m] = 1.12
resume
wrdata stability.dat v(yp) v(yn)
.endc
.end
