LUCAI start-up from the enable edge at codes 0 and 31
.include "../spice/lucai_core.spice"
.include "fixture_core.spice"
.option num_threads=1
.param ten=1.6u b0=0 b1=0 b2=0 b3=0 b4=0
vc0 c0in 0 {vdd * b0}
vc1 c1in 0 {vdd * b1}
vc2 c2in 0 {vdd * b2}
vc3 c3in 0 {vdd * b3}
vc4 c4in 0 {vdd * b4}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xp) v(xn)
tran 10p 1.95u 1.55u 20p
wrdata start0.dat v(xp) v(xn)
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
tran 10p 1.95u 1.55u 20p
wrdata start31.dat v(xp) v(xn)
.endc
.end
