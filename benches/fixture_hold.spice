* Resonator fixture: the bias settles in transient, then holds PB and NB for AC
* Parameters: ten (EN rises). The deck drives c0in..c4in, the code bits ahead of their kit buffers.

* SUPPLIES
* A 0.2 us ramp lets the bias settle by about 1.1 us at every corner, which shortens the 40 mismatch samples.
vdd vdd 0 pwl(0 0 0.2u {vdd})
vdrive vdrive 0 pwl(0 0 0.2u {vdd})

* REFERENCE AND ENABLE
vrefin refin 0 pulse(0 {vdd} 3n 100p 100p 19.9n 40n)
xdref refin 0 0 vdrive vdrive ref sky130_fd_sc_hd__buf_2
venin enin 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})
xden enin 0 0 vdrive vdrive en sky130_fd_sc_hd__buf_2

* The amplitude control has its own enable driver, so that the AC runs can hold TG at its start value (EN low
* in the control) while the pair runs (EN high in the core).
venlin enlin 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})
xdenl enlin 0 0 vdrive vdrive enlevel sky130_fd_sc_hd__buf_2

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

* TG can be held at the value that the amplitude control settled to in the same run.
vholdtg holdtg 0 dc 0
rholdtg holdtg tg 1e9

* CIRCUIT
xcore vdd 0 pb nb en tg code0 code1 code2 code3 code4 xp xn yp yn lucai_core
xlevel vdd 0 nb enlevel yp yn tg lucai_level
xbuffer vdd 0 yp yn ck lucai_buffer
* The buffer reads Y and stays; the divider behind it does not load Y and is left out. Its first flop's CLK pin
* is the buffer's load here, at its capacitance in the kit's Liberty (1.79 fF at tt). In a margin run at ss_hot the
* divider moved no figure by more than 0.7% of its value (frequencies by 1 ppm) and cost 40% of the CPU time.
* The buffer, power and trim benches keep it.
cck ck 0 1.79f

* KICK
vkick kick 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})
rkick kick kickr 100
xkick kickr yp sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85

* AC DRIVE
* One ampere from YN to YP, silent in transient
ip 0 yp dc 0 ac 1
in 0 yn dc 0 ac -1

