* Core fixture for the stability and phase-noise benches: bias, core and the buffer's load
* Parameters: ten (EN rises). The deck drives c0in..c4in, the code bits ahead of their kit buffers.

* SUPPLIES
* Both supplies ramp up in 0.2 us, and the bias settles by about 1.1 us at every corner (bias bench, settled-supply case).
vdd vdd 0 pwl(0 0 0.2u {vdd})
vdrive vdrive 0 pwl(0 0 0.2u {vdd})

* REFERENCE
vrefin refin 0 pulse(0 {vdd} 3n 100p 100p 19.9n 40n)
xdref refin 0 0 vdrive vdrive ref sky130_fd_sc_hd__buf_2

* ENABLE
venin enin 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})
xden enin 0 0 vdrive vdrive en sky130_fd_sc_hd__buf_2

* CODE BUFFERS
xdc0 c0in 0 0 vdrive vdrive code0 sky130_fd_sc_hd__buf_2
xdc1 c1in 0 0 vdrive vdrive code1 sky130_fd_sc_hd__buf_2
xdc2 c2in 0 0 vdrive vdrive code2 sky130_fd_sc_hd__buf_2
xdc3 c3in 0 0 vdrive vdrive code3 sky130_fd_sc_hd__buf_2
xdc4 c4in 0 0 vdrive vdrive code4 sky130_fd_sc_hd__buf_2

* CIRCUIT
xbias vdd 0 ref pb nb lucai_bias
xcore vdd 0 pb nb en tg code0 code1 code2 code3 code4 xp xn yp yn lucai_core
xlevel vdd 0 nb en yp yn tg lucai_level
xbuffer vdd 0 yp yn ck lucai_buffer
xdivider vdd 0 ck vdrive div lucai_div8
