LUCAI core alone: resonator Q and inductance at Y with Rf and with Rf bypassed for AC, code 16, pair off
.include "../spice/lucai_core.spice"
.option num_threads=1

* Only the drawn core is simulated. Its bias comes from copies of the bias cell's two output diodes, each fed
* the current that lucai_bias drives into it at the corner (the parameters inb and ipb of each corner in
* signoff/lucai_core.toml). The buffer and the amplitude control, which also load Y in the whole circuit,
* are left out, so the figures are the core's own.

* SUPPLY
vdd vdd 0 {vdd}

* BIAS
* NB: the unit nfet diode of lucai_bias (W 8, L 1, two fingers); PB: its pfet diode (four units of W 4, L 1)
inb vdd nbdiode {inb}
xdn nbdiode nbdiode 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2
ipb pbdiode 0 {ipb}
xdp pbdiode pbdiode vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4
* For AC, PB and NB are held at the diodes' voltages, as the bias cell's filter holds them in the whole circuit
epb pb 0 pbdiode 0 1
enb nb 0 nbdiode 0 1

* CODE 16, PAIR OFF
* With EN low and TG at VSS the pair carries no current, as before EN rises.
ven en 0 0
vtg tg 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 {vdd}

xcore vdd 0 pb nb en tg b0 b1 b2 b3 b4 xp xn yp yn lucai_core

* RF BYPASS
* A 1 uF capacitor from G to X, switched in through its resistor for the second AC run, takes Rf out for AC
* alone, so the operating point stays the one that Rf sets. It reaches G by net name, because the extracted
* core's resistors have no names.
rbypassp xcore.xhalfp.g bypassp 1e12
cbypassp bypassp xp 1u
rbypassn xcore.xhalfn.g bypassn 1e12
cbypassn bypassn xn 1u

* AC DRIVE
* One ampere from YN to YP
ip 0 yp dc 0 ac 1
in 0 yn dc 0 ac -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* WITH RF
* The sweep starts at 50 MHz, well below the resonance with Rf bypassed.
ac lin 3151 50meg 3.2g
let zre = real(v(yp) - v(yn))
let zim = imag(v(yp) - v(yn))
wrdata rf.dat zre zim

* RF BYPASSED
alter rbypassp = 1e-3
alter rbypassn = 1e-3
ac lin 3151 50meg 3.2g
let zre = real(v(yp) - v(yn))
let zim = imag(v(yp) - v(yn))
wrdata norf.dat zre zim
.endc
.end
