* Resonator fixture: the bias settles in transient, then holds PB and NB for AC
* Parameters: ten (EN rises). The deck drives c0in..c4in, the code bits ahead of their kit buffers.

* SUPPLIES
vdd vdd 0 pwl(0 0 1u {vdd})
vdrive vdrive 0 pwl(0 0 1u {vdd})

* REFERENCE AND ENABLE
vrefin refin 0 pulse(0 {vdd} 3n 100p 100p 19.9n 40n)
xdref refin 0 0 vdrive vdrive ref sky130_fd_sc_hd__buf_2
venin enin 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})
xden enin 0 0 vdrive vdrive en sky130_fd_sc_hd__buf_2

* CODE BUFFERS
xdc0 c0in 0 0 vdrive vdrive code0 sky130_fd_sc_hd__buf_2
xdc1 c1in 0 0 vdrive vdrive code1 sky130_fd_sc_hd__buf_2
xdc2 c2in 0 0 vdrive vdrive code2 sky130_fd_sc_hd__buf_2
xdc3 c3in 0 0 vdrive vdrive code3 sky130_fd_sc_hd__buf_2
xdc4 c4in 0 0 vdrive vdrive code4 sky130_fd_sc_hd__buf_2

* BIAS
* The core follows the bias in transient through 1 ohm links. For AC the links open and PB and NB are held at the averages that the
* same run settled to, since the switched-MIM bias has no operating point of its own.
xbias vdd 0 ref pbias nbias lucai_bias
rlinkp pbias pb 1
rlinkn nbias nb 1
vholdp holdp 0 dc 0
vholdn holdn 0 dc 0
rholdp holdp pb 1e9
rholdn holdn nb 1e9

* CIRCUIT
xcore vdd 0 pb nb en code0 code1 code2 code3 code4 xp xn lucai_core
xbuffer vdd 0 xp xn ck lucai_buffer
xdivider vdd 0 ck vdrive div lucai_div8

* AC DRIVE
* One ampere from XN to XP, silent in transient
ip 0 xp dc 0 ac 1
in 0 xn dc 0 ac -1

