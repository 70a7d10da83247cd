LUCAI start-up from the enable edge at codes 0 and 31
.include "../spice/lucai_core.spice"
.include "fixture_core.spice"
.option num_threads=1
.param ten=1.3u toff=1.65u ten31=1.95u

* CODE
* Code 0 for the first enable, code 31 while EN is low between toff and ten31
vc0 c0in 0 pwl(0 0 {toff} 0 {toff + 100p} {vdd})
vc1 c1in 0 pwl(0 0 {toff} 0 {toff + 100p} {vdd})
vc2 c2in 0 pwl(0 0 {toff} 0 {toff + 100p} {vdd})
vc3 c3in 0 pwl(0 0 {toff} 0 {toff + 100p} {vdd})
vc4 c4in 0 pwl(0 0 {toff} 0 {toff + 100p} {vdd})

* KICK
* The core is exactly symmetric, so growth would start from numerical imbalance alone. A 1% edge through one MIM
* unit, rising with EN, puts about 0.5 mV on YP at every corner, about 1% of the final swing.
* It falls back slowly while EN is low and rises again with the second enable.
vkick kick 0 pwl(0 0 {ten} 0 {ten + 100p} {0.01 * vdd} {toff} {0.01 * vdd} {toff + 100n} 0 {ten31} 0 {ten31 + 100p} {0.01 * vdd})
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

* SECOND ENABLE
* EN falls at 1.65 us and rises again at 1.95 us, when code 31 has been set. In the 300 ns between, the swing
* dies within a few ns and the amplitude control's reset switch puts TG back on NB, so code 31 starts as
* from a first enable.
let ramp = @vdd[pwl]
let supply = ramp[3]
alter @venin[pwl] = [ 0 0 1.3u 0 1.3001u $&supply 1.65u $&supply 1.6501u 0 1.95u 0 1.9501u $&supply ]

save v(yp) v(yn) @m.xrm4.msky130_fd_pr__pfet_01v8[vds] @m.xrm4.msky130_fd_pr__pfet_01v8[vdsat] @m.xrm5.msky130_fd_pr__nfet_01v8[vds] @m.xrm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xrtail.msky130_fd_pr__nfet_01v8[vds] @m.xrtail.msky130_fd_pr__nfet_01v8[vdsat]
tran 10p 2.3u 1.25u 50p
wrdata startup.dat v(yp) v(yn)

* HEADROOM
* V_DS over V_dsat of M4, M5 and the tail, the least over the settled swing of each code
let room_m4 = abs(@m.xrm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrm4.msky130_fd_pr__pfet_01v8[vdsat])
let room_m5 = abs(@m.xrm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrm5.msky130_fd_pr__nfet_01v8[vdsat])
let room_tail = abs(@m.xrtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrtail.msky130_fd_pr__nfet_01v8[vdsat])
meas tran headroom_m4_code0_v min room_m4 from=1.5u to=1.65u
meas tran headroom_m5_code0_v min room_m5 from=1.5u to=1.65u
meas tran headroom_tail_code0_v min room_tail from=1.5u to=1.65u
meas tran headroom_m4_code31_v min room_m4 from=2.15u to=2.3u
meas tran headroom_m5_code31_v min room_m5 from=2.15u to=2.3u
meas tran headroom_tail_code31_v min room_tail from=2.15u to=2.3u
.endc
.end
