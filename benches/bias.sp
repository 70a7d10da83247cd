lucai_bias start-up from supply ramps, a settled supply and a late REF, core mirror load
* Every REF edge sets the step count, so a looser reltol halves the run and moves no figure (checked against reltol 1e-4 with a 1 ns step).
.option num_threads=1 reltol=1e-3
.param ramp=1u settled=0 late=0

* SUPPLY AND REFERENCE
* A settled supply sits at vdd from time zero, so the run starts from ngspice's operating point.
Vsupply vdd 0 PWL(0 {settled * vdd} 100n {settled * vdd} {100n + ramp} {vdd})
Vrefin ref_in 0 PULSE(0 {vdd} {late} 100p 100p 19.9n 40n)
xref ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
Vbias vdd vdd_bias 0
xbias vdd_bias 0 ref pb nb lucai_bias

* NB LOAD
* The measured unit sinks from an LVT diode to keep its drain in saturation at 1.6 V.
XMNU nb_unit nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.74 as=2.32 pd=10.58 ps=16.58 nrd=0.036 nrs=0.036 mult=1
Vunit nb_unit_top nb_unit 0
XMNUD nb_unit_top nb_unit_top vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1
XMNL nb_load nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=232 nf=29 ad=33.6 as=33.6 pd=248 ps=248 nrd=0.0013 nrs=0.0013 mult=1
XMNLD nb_load nb_load vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=156 nf=39 ad=23.2 as=23.2 pd=171.6 ps=171.6 nrd=0.0019 nrs=0.0019 mult=1

* PB LOAD
XMPU pb_unit pb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1
Vpunit pb_unit pb_unit_bottom 0
XMPUD pb_unit_bottom pb_unit_bottom 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult=1
XMPL pb_load pb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=156 nf=39 ad=23.2 as=23.2 pd=171.6 ps=171.6 nrd=0.0019 nrs=0.0019 mult=1
XMPLD pb_load pb_load 0 0 sky130_fd_pr__nfet_01v8 L=1 W=78 nf=39 ad=11.6 as=11.6 pd=91.6 ps=91.6 nrd=0.0037 nrs=0.0037 mult=1

.save v(vdd) v(ref) v(nb) v(pb) i(vunit) i(vpunit) i(vbias)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* FAST RAMP
tran 0.1n 7.1u 0 10n
wrdata bias_fast.dat v(vdd) v(ref) i(vunit) i(vpunit) v(nb) v(pb) i(vbias)
destroy all

* SLOW RAMP
alterparam ramp=100u
reset
tran 0.1n 106.1u 0 10n
wrdata bias_slow.dat v(vdd) v(ref) i(vunit) i(vpunit) v(nb) v(pb) i(vbias)
destroy all

* SETTLED SUPPLY
alterparam ramp=1u
alterparam settled=1
reset
tran 0.1n 6u 0 10n
wrdata bias_dc.dat v(vdd) v(ref) i(vunit) i(vpunit) v(nb) v(pb) i(vbias)
destroy all

* REF 10 US AFTER THE SUPPLY
alterparam settled=0
alterparam late=11.1u
reset
tran 0.1n 17.1u 0 10n
wrdata bias_late.dat v(vdd) v(ref) i(vunit) i(vpunit) v(nb) v(pb) i(vbias)
.endc
.end
