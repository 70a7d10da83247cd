* Core fixture for the tune, startup and stability benches: bias, core, amplitude control and the buffer on Y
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
* The buffer reads Y and stays; the divider behind it does not load Y and is left out. Its first flop's CLK pin
* is the buffer's load here, at its capacitance in the kit's Liberty (1.79 fF at tt). In a margin run at ss_hot the
* divider moved no figure by more than 0.7% of its value (frequencies by 1 ppm) and cost 40% of the CPU time.
* The buffer, power and trim benches keep it.
cck ck 0 1.79f
