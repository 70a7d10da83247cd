LUCAI buffer into the divider at codes 0 and 31
.include "../spice/lucai_core.spice"
.option num_threads=1
.param ten=1.3u trst=1.4u tcode=1.75u

* SUPPLIES
* The buffer and the divider have supplies of their own, so that each one's current can be read.
* All ramp up in 0.2 us, and the bias settles by about 1.1 us at every corner.
vdd vdd 0 pwl(0 0 0.2u {vdd})
vbuffer vdd_buffer 0 pwl(0 0 0.2u {vdd})
vdivider vdd_divider 0 pwl(0 0 0.2u {vdd})
vdrive vdrive 0 pwl(0 0 0.2u {vdd})

* REFERENCE
vrefin refin 0 pulse(0 {vdd} 3n 100p 100p 19.9n 40n)
xdref refin 0 0 vdrive vdrive ref sky130_fd_sc_hd__buf_2

* ENABLE AND RESET
venin enin 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})
xden enin 0 0 vdrive vdrive en sky130_fd_sc_hd__buf_2
vrstin rstin 0 pwl(0 0 {trst} 0 {trst + 100p} {vdd})
xdrst rstin 0 0 vdrive vdrive rst_n sky130_fd_sc_hd__buf_2

* CODE
* Code 0 until tcode, then code 31, which has settled by 2.0 us at every corner
vcode codein 0 pwl(0 0 {tcode} 0 {tcode + 100p} {vdd})
xdc0 codein 0 0 vdrive vdrive code0 sky130_fd_sc_hd__buf_2
xdc1 codein 0 0 vdrive vdrive code1 sky130_fd_sc_hd__buf_2
xdc2 codein 0 0 vdrive vdrive code2 sky130_fd_sc_hd__buf_2
xdc3 codein 0 0 vdrive vdrive code3 sky130_fd_sc_hd__buf_2
xdc4 codein 0 0 vdrive vdrive code4 sky130_fd_sc_hd__buf_2

* CIRCUIT
xbias vdd 0 ref pb nb lucai_bias
xcore vdd 0 pb nb en tg code0 code1 code2 code3 code4 xp xn yp yn lucai_core
xlevel vdd 0 nb en yp yn tg lucai_level
xbuffer vdd_buffer 0 yp yn ck lucai_buffer
xdivider vdd_divider 0 ck rst_n out lucai_div8

* KICK
vkick kick 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})
rkick kick kickr 100
xkick kickr yp sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85

* LOADS AS AT THE TOP LEVEL
* CK also feeds the full-rate output buffer, and OUT the trim counter. Each wire is about 5 fF.
xckout ck 0 0 vdd vdd ck_out sky130_fd_sc_hd__clkbuf_4
xwire_ck ck 0 sky130_fd_pr__cap_mim_m3_1 W=1.45 L=1.45 MF=1
xcount out 0 0 vdd vdd count sky130_fd_sc_hd__clkbuf_1
xwire_out out 0 sky130_fd_pr__cap_mim_m3_1 W=1.45 L=1.45 MF=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(ck) v(out) i(vbuffer) i(vdivider)

* CODE 0, THEN CODE 31
* Only the settled oscillation is kept: code 0 from 300 ns after EN, code 31 from 250 ns after its step.
tran 10p 2.15u 1.6u 50p
let buffer = -1000 * i(vbuffer)
let divider = -1000 * i(vdivider)
meas tran buffer_code0_ma avg buffer from=1.6u to=1.75u
meas tran divider_code0_ma avg divider from=1.6u to=1.75u
meas tran buffer_code31_ma avg buffer from=2.0u to=2.15u
meas tran divider_code31_ma avg divider from=2.0u to=2.15u
wrdata buffer.dat v(vdd) v(ck) v(out)
.endc
.end
