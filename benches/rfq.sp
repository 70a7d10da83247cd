LUCAI Rf technique: resonator Q and inductance at Y with Rf and with Rf shorted, at one bias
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

* RF SHORT
* Open until the second AC run. It reaches G by net name, because the extracted core's resistors have no names.
rshortp xcore.xhalfp.g xp 1e12
rshortn xcore.xhalfn.g xn 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pb) v(nb) v(vdd) v(xp)
tran 1n 1.8u 1.3u 2n
meas tran x_dc_off_v avg v(xp) from=1.5u to=1.8u
meas tran pbhold avg v(pb) from=1.5u to=1.8u
meas tran nbhold avg v(nb) from=1.5u to=1.8u
meas tran vsupply avg v(vdd) from=1.5u to=1.8u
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
* The sweep starts at 50 MHz, since with Rf shorted the resonance falls to about 200 MHz at ss_hot.
ac lin 3151 50meg 3.2g
let zre = real(v(yp) - v(yn))
let zim = imag(v(yp) - v(yn))
wrdata rf.dat zre zim

* RF SHORTED
* G is tied to X through a milliohm, so Rf is out at the same bias.
alter rshortp = 1e-3
alter rshortn = 1e-3
ac lin 3151 50meg 3.2g
let zre = real(v(yp) - v(yn))
let zim = imag(v(yp) - v(yn))
wrdata norf.dat zre zim
.endc
.end
