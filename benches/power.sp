LUCAI power while running
.include "../spice/lucai_core.spice"
.include "../spice/lucai.spice"
.include "fixture_top.spice"
.option num_threads=1
.param ten=2.0u trst=2.1u b0=0 b1=0 b2=0 b3=0 b4=1

.control
set num_threads=1
save i(vdd) v(vdd) v(ck_out)
tran 20p 2.7u 0 50p
meas tran ivdd avg i(vdd) from=2.3u to=2.7u
meas tran vsupply avg v(vdd) from=2.3u to=2.7u
let total_mw = -ivdd * vsupply * 1000
let total_ma = -ivdd * 1000
echo "total_mw = $&total_mw"
echo "total_ma = $&total_ma"
meas tran iidle avg i(vdd) from=1.6u to=1.95u
let idle_ma = -iidle * 1000
echo "idle_ma = $&idle_ma"
.endc
.end
