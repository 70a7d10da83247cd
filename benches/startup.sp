LUCAI start-up from the enable edge at codes 0 and 31
.include "../spice/lucai_core.spice"
.include "fixture_core.spice"
.option num_threads=1
.param ten=1.3u b0=0 b1=0 b2=0 b3=0 b4=0
vc0 c0in 0 {vdd * b0}
vc1 c1in 0 {vdd * b1}
vc2 c2in 0 {vdd * b2}
vc3 c3in 0 {vdd * b3}
vc4 c4in 0 {vdd * b4}

* KICK
* The core is exactly symmetric, so growth would start from numerical imbalance alone. A 1% edge through one MIM
* unit, rising with EN, puts about 0.5 mV on YP at every corner, about 1% of the final swing.
vkick kick 0 pwl(0 0 {ten} 0 {ten + 100p} {0.01 * vdd})
rkick kick kickr 100
xkick kickr yp sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85

* HEADROOM REPLICAS
* The extracted core's devices have no names, so V_dsat is read from one finger each of M4, M5 and the tail,
* with gate and source on the real device's nets and the drain driven to the real drain's voltage.
erm4 drm4 0 yp 0 1
xrm4 drm4 pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
erm5 drm5 0 xp 0 1
xrm5 drm5 nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
ertail drtail 0 xcore.xpair.t 0 1
xrtail drtail tg 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(yp) v(yn) @m.xrm4.msky130_fd_pr__pfet_01v8[vds] @m.xrm4.msky130_fd_pr__pfet_01v8[vdsat] @m.xrm5.msky130_fd_pr__nfet_01v8[vds] @m.xrm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xrtail.msky130_fd_pr__nfet_01v8[vds] @m.xrtail.msky130_fd_pr__nfet_01v8[vdsat]
tran 10p 1.65u 1.25u 50p
wrdata start0.dat v(yp) v(yn)

* HEADROOM
* V_DS over V_dsat of M4, M5 and the tail, the least over the settled swing
let room_m4 = abs(@m.xrm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrm4.msky130_fd_pr__pfet_01v8[vdsat])
meas tran headroom_m4_code0_v min room_m4 from=1.5u to=1.65u
let room_m5 = abs(@m.xrm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrm5.msky130_fd_pr__nfet_01v8[vdsat])
meas tran headroom_m5_code0_v min room_m5 from=1.5u to=1.65u
let room_tail = abs(@m.xrtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrtail.msky130_fd_pr__nfet_01v8[vdsat])
meas tran headroom_tail_code0_v min room_tail from=1.5u to=1.65u
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
save v(yp) v(yn) @m.xrm4.msky130_fd_pr__pfet_01v8[vds] @m.xrm4.msky130_fd_pr__pfet_01v8[vdsat] @m.xrm5.msky130_fd_pr__nfet_01v8[vds] @m.xrm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xrtail.msky130_fd_pr__nfet_01v8[vds] @m.xrtail.msky130_fd_pr__nfet_01v8[vdsat]
tran 10p 1.65u 1.25u 50p
wrdata start31.dat v(yp) v(yn)
let room_m4 = abs(@m.xrm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrm4.msky130_fd_pr__pfet_01v8[vdsat])
meas tran headroom_m4_code31_v min room_m4 from=1.5u to=1.65u
let room_m5 = abs(@m.xrm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrm5.msky130_fd_pr__nfet_01v8[vdsat])
meas tran headroom_m5_code31_v min room_m5 from=1.5u to=1.65u
let room_tail = abs(@m.xrtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrtail.msky130_fd_pr__nfet_01v8[vdsat])
meas tran headroom_tail_code31_v min room_tail from=1.5u to=1.65u
.endc
.end
