LUCAI resonator: frequency in transient, then loss at Y, the pair's conductance at its start value and noise in AC at the bias of the same run
.include "../spice/lucai_core.spice"
.include "fixture_hold.spice"
.option num_threads=1
.param ten=1.3u tcode=1.5u

* CODE
* Code 0 until tcode, then code 31
vc0 c0in 0 pwl(0 0 {tcode} 0 {tcode + 100p} {vdd})
vc1 c1in 0 pwl(0 0 {tcode} 0 {tcode + 100p} {vdd})
vc2 c2in 0 pwl(0 0 {tcode} 0 {tcode + 100p} {vdd})
vc3 c3in 0 pwl(0 0 {tcode} 0 {tcode + 100p} {vdd})
vc4 c4in 0 pwl(0 0 {tcode} 0 {tcode + 100p} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(yp) v(yn) v(pb) v(nb) v(vdd) v(tg)
tran 10p 1.7u 1.2u 50p
wrdata resonator.dat v(yp) v(yn)
meas tran pb_v avg v(pb) from=1.3u to=1.7u
meas tran nb_v avg v(nb) from=1.3u to=1.7u
meas tran vsupply avg v(vdd) from=1.3u to=1.7u
set held_pb = $&pb_v
set held_nb = $&nb_v
set supply = $&vsupply
meas tran tgrun0 avg v(tg) from=1.45u to=1.5u
meas tran tgrun31 avg v(tg) from=1.62u to=1.7u
set held_tg0 = $&tgrun0
set held_tg31 = $&tgrun31

* HOLD THE BIAS
* The AC and noise runs need every vector saved. EN of the amplitude control stays low throughout, so TG rests
* on NB, the tail's start value.
delete all
alter rlinkp = 1e9
alter rlinkn = 1e9
alter rholdp = 1
alter rholdn = 1
alter vholdp dc = $held_pb
alter vholdn dc = $held_nb
alter @vdd[pwl] = [ 0 $supply 1 $supply ]
alter @vdrive[pwl] = [ 0 $supply 1 $supply ]
alter @venlin[pwl] = [ 0 0 1 0 ]
alter @vkick[pwl] = [ 0 0 1 0 ]

* CODE 0, PAIR OFF THEN AT ITS START VALUE
alter @venin[pwl] = [ 0 0 1 0 ]
alter @vc0[pwl] = [ 0 0 1 0 ]
alter @vc1[pwl] = [ 0 0 1 0 ]
alter @vc2[pwl] = [ 0 0 1 0 ]
alter @vc3[pwl] = [ 0 0 1 0 ]
alter @vc4[pwl] = [ 0 0 1 0 ]
ac lin 2001 100meg 1.6g
let zre = real(v(yp) - v(yn))
let zim = imag(v(yp) - v(yn))
wrdata ac_off0.dat zre zim
noise v(yp,yn) ip lin 2001 100meg 1.6g
setplot previous
wrdata noise0.dat onoise_spectrum
alter @venin[pwl] = [ 0 $supply 1 $supply ]
ac lin 2001 100meg 1.6g
let zre = real(v(yp) - v(yn))
let zim = imag(v(yp) - v(yn))
wrdata ac_on0.dat zre zim

* CODE 0, PAIR AT THE TAIL OF THE RUN
* The amplitude control runs as in the transient, so its detector loads Y as it did there, and TG is held
* where the control settled.
alter @venlin[pwl] = [ 0 $supply 1 $supply ]
alter vholdtg dc = $held_tg0
alter rholdtg = 1
ac lin 2001 100meg 1.6g
let zre = real(v(yp) - v(yn))
let zim = imag(v(yp) - v(yn))
wrdata ac_run0.dat zre zim
alter rholdtg = 1e9
alter @venlin[pwl] = [ 0 0 1 0 ]

* CODE 31
alter @venin[pwl] = [ 0 0 1 0 ]
alter @vc0[pwl] = [ 0 $supply 1 $supply ]
alter @vc1[pwl] = [ 0 $supply 1 $supply ]
alter @vc2[pwl] = [ 0 $supply 1 $supply ]
alter @vc3[pwl] = [ 0 $supply 1 $supply ]
alter @vc4[pwl] = [ 0 $supply 1 $supply ]
ac lin 2001 100meg 1.6g
let zre = real(v(yp) - v(yn))
let zim = imag(v(yp) - v(yn))
wrdata ac_off31.dat zre zim
noise v(yp,yn) ip lin 2001 100meg 1.6g
setplot previous
wrdata noise31.dat onoise_spectrum
alter @venin[pwl] = [ 0 $supply 1 $supply ]
ac lin 2001 100meg 1.6g
let zre = real(v(yp) - v(yn))
let zim = imag(v(yp) - v(yn))
wrdata ac_on31.dat zre zim

* CODE 31, PAIR AT THE TAIL OF THE RUN
alter @venlin[pwl] = [ 0 $supply 1 $supply ]
alter vholdtg dc = $held_tg31
alter rholdtg = 1
ac lin 2001 100meg 1.6g
let zre = real(v(yp) - v(yn))
let zim = imag(v(yp) - v(yn))
wrdata ac_run31.dat zre zim
.endc
.end
