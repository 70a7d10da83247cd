LUCAI Rf technique: resonator Q and inductance at Y with Rf and with Rf bypassed for AC, at one bias
.include "../spice/lucai_core.spice"
.include "fixture_hold.spice"
.option num_threads=1
.param ten=1 b4=1

* CODE 16
vc0 c0in 0 0
vc1 c1in 0 0
vc2 c2in 0 0
vc3 c3in 0 0
vc4 c4in 0 {vdd * b4}

* RF BYPASS
* A 1 uF capacitor from G to X, switched in through its resistor for the second AC run, takes Rf out for AC
* alone, so the operating point stays the one that Rf sets. It reaches G by net name, because the extracted
* core's resistors have no names.
rbypassp xcore.xhalfp.g bypassp 1e12
cbypassp bypassp xp 1u
rbypassn xcore.xhalfn.g bypassn 1e12
cbypassn bypassn xn 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The diode currents of the bias cell are what the core-alone bench feeds its copies of those diodes.
save v(pb) v(nb) v(vdd) v(xp) @m.xbias.xm12.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm14.msky130_fd_pr__pfet_01v8[id]
tran 1n 1.8u 1.3u 2n
meas tran x_dc_off_v avg v(xp) from=1.5u to=1.8u
meas tran pbhold avg v(pb) from=1.5u to=1.8u
meas tran nbhold avg v(nb) from=1.5u to=1.8u
meas tran vsupply avg v(vdd) from=1.5u to=1.8u
meas tran inb_a avg @m.xbias.xm12.msky130_fd_pr__nfet_01v8[id] from=1.5u to=1.8u
meas tran ipb_a avg @m.xbias.xm14.msky130_fd_pr__pfet_01v8[id] from=1.5u to=1.8u
set held_pb = $&pbhold
set held_nb = $&nbhold
set supply = $&vsupply

* HOLD THE BIAS
* The AC runs need every vector saved.
delete all
alter rlinkp = 1e9
alter rlinkn = 1e9
alter rholdp = 1
alter rholdn = 1
alter vholdp dc = $held_pb
alter vholdn dc = $held_nb
alter @vdd[pwl] = [ 0 $supply 1 $supply ]
alter @vdrive[pwl] = [ 0 $supply 1 $supply ]
alter @vc4[dc] = $supply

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
